#!/usr/bin/env python3
"""Jitter budget of the delay-locked line, and its comparison factor against a ring PLL."""

import argparse
import math
import sys
import tomllib
from pathlib import Path


class BudgetError(ValueError):
    pass


def _positive(where, key, value, integer=False):
    kind = int if integer else (int, float)
    if isinstance(value, bool) or not isinstance(value, kind) or not math.isfinite(value) or value <= 0:
        wanted = "a positive whole number" if integer else "a positive number"
        raise BudgetError(f"{where}: {key} must be {wanted}, not {value!r}")
    return value


def comparison_factor(alpha, m, n):
    """h = alpha * m / sqrt(N), from "The Jitter Performance Comparison Between DLL and PLL-Based
    RF CMOS Oscillators" (Li and Qiu), Section 2, Eq. (6): the ring PLL's rms jitter over the DLL's
    for the same delay stage, with accumulation factor alpha, m ring stages and multiplication N."""
    _positive("comparison", "alpha", alpha)
    _positive("comparison", "m", m, integer=True)
    _positive("comparison", "N", n, integer=True)
    return alpha * m / math.sqrt(n)


def source_jitter(source):
    """rms jitter of one source at the output, in ps.

    Independent stages add in squares, sqrt(count) times one stage's figure. A source common
    to every stage, such as the bias, moves them together, so it adds count times.
    """
    name = source.get("name")
    if not isinstance(name, str) or not name:
        raise BudgetError(f"source {source!r} has no name")
    unknown = set(source) - {"name", "ps", "count", "common"}
    if unknown:
        raise BudgetError(f"source {name}: unknown key {', '.join(sorted(unknown))}")
    if "ps" not in source:
        raise BudgetError(f"source {name}: no ps")
    each = _positive(f"source {name}", "ps", source["ps"])
    count = _positive(f"source {name}", "count", source.get("count", 1), integer=True)
    common = source.get("common", False)
    if not isinstance(common, bool):
        raise BudgetError(f"source {name}: common must be true or false, not {common!r}")
    return each * (count if common else math.sqrt(count))


def budget(plan):
    """Each source's part and their sum in squares, in ps. The line starts afresh at every
    reference edge, so no stage's error carries into the next cycle and nothing accumulates."""
    sources = plan.get("source")
    if not isinstance(sources, list) or not sources:
        raise BudgetError("the budget lists no [[source]]")
    parts = {}
    for source in sources:
        if not isinstance(source, dict):
            raise BudgetError(f"source {source!r} is not a table")
        part = source_jitter(source)
        if source["name"] in parts:
            raise BudgetError(f"source {source['name']} is listed twice")
        parts[source["name"]] = part
    return parts, math.sqrt(sum(part ** 2 for part in parts.values()))


def read_plan(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise BudgetError(f"cannot read {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise BudgetError(f"{path} is not valid TOML: {error}") from None


def report(plan):
    parts, total = budget(plan)
    width = max(len(name) for name in [*parts, "total"])
    lines = [f"{name:<{width}}  {part:6.2f} ps" for name, part in parts.items()]
    lines.append(f"{'total':<{width}}  {total:6.2f} ps rms")
    comparison = plan.get("comparison")
    if not isinstance(comparison, dict):
        raise BudgetError("the budget has no [comparison] table")
    missing = [key for key in ("alpha", "m", "N") if key not in comparison]
    if missing:
        raise BudgetError(f"[comparison] lacks {', '.join(missing)}")
    h = comparison_factor(comparison["alpha"], comparison["m"], comparison["N"])
    lines.append(f"h = {h:.2f} (alpha {comparison['alpha']}, m {comparison['m']}, N {comparison['N']}), "
                 f"the ring PLL's rms jitter over this line's for the same delay stage")
    return lines, total, h


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("plan", help="budget file (TOML)")
    options = parser.parse_args()
    try:
        lines, _, _ = report(read_plan(options.plan))
    except BudgetError as error:
        print(f"jitter budget: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
