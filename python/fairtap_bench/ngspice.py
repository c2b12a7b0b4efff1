"""ngspice runs for command benches, inside or outside the sign-off tool."""
import argparse
import contextlib
import fcntl
import os
import re
import subprocess
import sys
import threading
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CONFIG = ROOT / "signoff" / "fairtap.toml"

CORNERS = {
    "typical": dict(process="tt", vdd=1.8, temp=27),
    "slow": dict(process="ss", vdd=1.71, temp=125),
    "fast": dict(process="ff", vdd=1.89, temp=-40),
}

ERROR = re.compile(r"^\s*(error\b|fatal\b|error:)|timestep too small|simulation\(s\) aborted|"
                   r"no such command|unable to open|could not find|undefined parameter",
                   re.I | re.M)
# Strict runs also refuse a singular matrix and any failed step, even one ngspice recovered from.
# The one exception is an operating point's stepping method that failed where the next method
# then completed, because the operating point has converged by then.
STRICT = re.compile(r"^.*(?:singular matrix|\bfailed\b).*$", re.I | re.M)
STEPPING = re.compile(r"stepping (completed|failed)", re.I)


def strict_failure(text):
    """The first line that a strict run refuses, or None."""
    for match in STRICT.finditer(text):
        line = match.group(0)
        if STEPPING.search(line) and "singular matrix" not in line.lower():
            later = STEPPING.search(text, match.end())
            if later and later.group(1).lower() == "completed":
                continue
        return line.strip()
    return None
FAILED_MEASURE = re.compile(r"^\s*(?:error: measure\s+(\S+)|\.?meas\w*\s+\w+\s+(\S+).*failed!)|^(\w+)\s*=\s*failed",
                            re.I | re.M)


# The typical corner's whole transistor loop is the longest single run of the sign-off run and
# sets its length, so every other run of these benches yields to it and runs fewer at once. At
# niceness 5 it still got only 70 to 90% of a core while the characterisations ran, and a load of
# 27 on eight cores raised every run's CPU time.
NICENESS = 10
YIELDING_WORKERS = 3
# On a shared machine FAIRTAP_NGSPICE_JOBS caps the ngspice runs of one bench at once; unset, it is
# the pools' own sizes
JOBS_VARIABLE = "FAIRTAP_NGSPICE_JOBS"


class BenchError(RuntimeError):
    pass


class Setting:
    """Where a bench runs: the tool's corner files, or a typical-corner folder of our own."""

    def __init__(self, folder=None, corner="typical"):
        if "SIGNOFF_DIR" in os.environ:
            self.folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.corner = os.environ.get("SIGNOFF_CORNER", "")
            self.own_init = False
        else:
            if corner not in CORNERS:
                raise BenchError(f"unknown corner {corner}")
            values = CORNERS[corner]
            # ngspice runs inside the folder, so a relative deck path would be looked up twice
            self.folder = Path(folder or ROOT / "build" / "bench" / corner).resolve()
            self.folder.mkdir(parents=True, exist_ok=True)
            self.header = self.folder / "header.spice"
            kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
            self.header.write_text(f".lib {kit} {values['process']}\n.temp {values['temp']}\n"
                                   f".param vdd={values['vdd']}\n.option seed=1\n")
            self.netlist = self.folder / "cells.spice"
            self.vdd = values["vdd"]
            self.corner = corner
            self.own_init = True
            (self.folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
        self.includes = []
        self.niceness = NICENESS
        self.workers = YIELDING_WORKERS

    def require_cells(self, names):
        """Fail unless the netlist defines every named cell."""
        if not self.netlist.is_file():
            raise BenchError(f"cannot read {self.netlist}")
        cells = set(re.findall(r"(?im)^\s*\.subckt\s+(\S+)", self.netlist.read_text()))
        missing = set(names) - cells
        if missing:
            raise BenchError(f"netlist lacks {', '.join(sorted(missing))}")

    def line_source(self, name="vcdl"):
        """'extracted' or 'schematic': which netlist of the line the bench simulates."""
        if not self.netlist.is_file():
            raise BenchError(f"cannot read {self.netlist}")
        return line_source(self.netlist.read_text(), name)

    def write_netlist(self, blocks, behavioural=(), drawn=False):
        """Outside the tool, gather the cells: transistors, or behavioural stand-ins where asked.

        With drawn, every cell that the sign-off configuration lists under [[cell]] takes its
        extraction, as in the sign-off run, and a missing extraction raises.
        """
        extractions = drawn_cells() if drawn else {}
        parts = []
        for block in blocks:
            if block in behavioural:
                path = ROOT / "spice" / "behavioural" / f"{block}.spice"
            elif block in extractions:
                path = extractions[block]
                if not path.is_file() or path.stat().st_size == 0:
                    raise BenchError(f"the drawn {block} has no extraction at {path}; run 'make layout' first")
            else:
                path = ROOT / "spice" / f"{block}.spice"
            if not path.exists():
                raise BenchError(f"missing cell file {path}")
            parts.append(path.read_text())
        if behavioural:
            # Behavioural current-source nodes need a shunt, or the time step collapses
            parts.append(".option rshunt=1e10")
        self.netlist.write_text("\n".join(parts))


def drawn_cells(config=CONFIG):
    """Extracted netlist of every drawn cell in the sign-off configuration, by cell name."""
    try:
        entries = tomllib.loads(Path(config).read_text()).get("cell", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"cannot read the drawn cells of {config}: {error}") from None
    cells = {}
    for entry in entries:
        if not isinstance(entry, dict) or not isinstance(entry.get("name"), str) or \
                not isinstance(entry.get("extracted"), str):
            raise BenchError(f"{config} has a [[cell]] entry without a name and an extracted netlist")
        cells[entry["name"]] = ROOT / entry["extracted"]
    if not cells:
        raise BenchError(f"{config} lists no drawn cell")
    return cells


def subckt_lines(text, name):
    """The element lines of the first definition of subcircuit name, continuations joined."""
    joined = re.sub(r"\n[ \t]*\+", " ", text)
    body, inside = [], False
    for line in joined.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if not inside and keyword == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            inside = True
        elif inside and keyword == ".ends":
            return body
        elif inside:
            body.append(words)
    raise BenchError(f"the netlist has no complete subcircuit {name}")


def instance_model(words):
    """The subcircuit or device an instance line names: the last word before its parameters."""
    plain = [word for word in words if "=" not in word]
    if len(plain) < 2:
        raise BenchError(f"unreadable instance line: {' '.join(words)}")
    return plain[-1]


def line_source(text, name="vcdl"):
    """Whether the netlist's line (or line stage) is the layout's extraction or the schematic.

    Magic's extraction is flat, kit devices and wiring capacitors. The schematic line is
    eighteen vcdl_stage instances, and the schematic stage has no capacitor of its own.
    """
    body = subckt_lines(text, name)
    if not body:
        raise BenchError(f"the netlist's {name} is empty")
    models = [instance_model(words) for words in body if words[0][0] in "xX"]
    hierarchical = [model for model in models if not model.lower().startswith("sky130_fd_pr__")]
    wiring = [words for words in body if words[0][0] in "cC"]
    return "extracted" if wiring and not hierarchical else "schematic"


def command_setting(description, blocks):
    """The setting of a command bench: the tool's, or a corner folder of our own with the blocks written."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--dir", help="run folder outside the sign-off tool")
    options = parser.parse_args()

    setting = Setting(options.dir, options.corner)
    if setting.own_init:
        setting.write_netlist(blocks)
    setting.require_cells(blocks)
    return setting


# Runs still going, so that a bench that fails can stop them
RUNNING = set()
RUNNING_LOCK = threading.Lock()


def job_slots(environment=os.environ):
    """A semaphore for the cap on ngspice runs at once, or None without one; a bad value raises."""
    text = environment.get(JOBS_VARIABLE, "").strip()
    if not text:
        return None
    if not text.isdigit() or int(text) < 1:
        raise BenchError(f"{JOBS_VARIABLE} must be a whole number of at least 1, got {text!r}")
    return threading.BoundedSemaphore(int(text))


SLOTS = job_slots()

# FAIRTAP_NGSPICE_SLOTS caps the ngspice runs of every bench on the machine at once, through lock
# files in FAIRTAP_NGSPICE_SLOT_DIR. Eight copies of one spe detector deck took 9% more CPU time
# each than six, twelve 19% and sixteen 33%, all run together on this machine.
MACHINE_VARIABLE = "FAIRTAP_NGSPICE_SLOTS"
MACHINE_DIR_VARIABLE = "FAIRTAP_NGSPICE_SLOT_DIR"
SLOT_POLL_S = 0.2


def machine_slots(environment=os.environ):
    """(folder, count) of the machine-wide cap, or None without one; a bad or half-given setting raises."""
    text = environment.get(MACHINE_VARIABLE, "").strip()
    folder = environment.get(MACHINE_DIR_VARIABLE, "").strip()
    if not text and not folder:
        return None
    if not text.isdigit() or int(text) < 1:
        raise BenchError(f"{MACHINE_VARIABLE} must be a whole number of at least 1, got {text!r}")
    if not folder:
        raise BenchError(f"{MACHINE_VARIABLE} is set but {MACHINE_DIR_VARIABLE} is not")
    path = Path(folder)
    path.mkdir(parents=True, exist_ok=True)
    return path, int(text)


MACHINE = machine_slots()


@contextlib.contextmanager
def machine_slot(machine=None):
    """Hold one of the machine's slots for as long as the block runs."""
    machine = machine or MACHINE
    if machine is None:
        yield None
        return
    folder, count = machine
    while True:
        for index in range(count):
            handle = open(folder / f"slot{index}", "a")
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                handle.close()
                continue
            try:
                yield index
            finally:
                fcntl.flock(handle, fcntl.LOCK_UN)
                handle.close()
            return
        time.sleep(SLOT_POLL_S)


@contextlib.contextmanager
def slot():
    """The bench's own cap, then the machine's."""
    with SLOTS if SLOTS is not None else contextlib.nullcontext():
        with machine_slot():
            yield


def _ngspice(deck, folder, niceness=0):
    """ngspice in batch mode on one deck: its output, exit code and own CPU seconds.

    The CPU time is that child's alone, read when it is reaped, so runs in parallel threads do
    not count each other's time.
    """
    # nice execs ngspice in its own process, so the CPU time read below is still ngspice's
    command = ["nice", "-n", str(niceness), "ngspice", "-b", str(deck)]
    with slot():
        return _ngspice_now(command, folder)


def _ngspice_now(command, folder):
    process = subprocess.Popen(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    with RUNNING_LOCK:
        RUNNING.add(process)
    try:
        output = process.stdout.read()
        process.stdout.close()
        _, status, usage = os.wait4(process.pid, 0)
    finally:
        with RUNNING_LOCK:
            RUNNING.discard(process)
    process.returncode = os.waitstatus_to_exitcode(status)
    return output, process.returncode, usage.ru_utime + usage.ru_stime


def stop_all():
    """Kill every ngspice run that this process started and that is still going."""
    with RUNNING_LOCK:
        for process in RUNNING:
            process.kill()


def run(setting, name, body, title=None, strict=False):
    """Run one deck in the bench folder and return its log; any error or failed measure raises.

    The deck's title line is the name unless a title is given. A strict run also raises on a
    singular matrix or on any line that reports a failure.
    """
    deck = setting.folder / f"{name}.sp"
    log = setting.folder / f"{name}.log"
    includes = "".join(f".include \"{path}\"\n" for path in [setting.header, setting.netlist, *setting.includes])
    deck.write_text(f"* {title or name}\n{includes}{body}\n.end\n")
    output, returncode, cpu = _ngspice(deck, setting.folder, setting.niceness)
    print(f"ngspice {name}: {cpu:.1f} s CPU", file=sys.stderr, flush=True)

    # Drop the transient progress lines, which swamp the log of a long run
    text = "\n".join(line for line in output.splitlines() if "Reference value" not in line)
    log.write_text(text)

    if returncode != 0:
        raise BenchError(f"ngspice exited {returncode} on {deck}; see {log}")
    check_log(text, deck, log, strict)
    return text


def check_log(text, deck, log, strict=False, analysis=True):
    """Raise on an error, a failed measure, or (strict) a refused line in one run's output."""
    if match := ERROR.search(text):
        raise BenchError(f"ngspice reported '{match.group(0).strip()}' on {deck}; see {log}")
    failed = [next(filter(None, found)) for found in FAILED_MEASURE.findall(text)]
    if failed:
        raise BenchError(f"measure {', '.join(failed)} failed in {deck}; see {log}")
    if strict and (line := strict_failure(text)):
        raise BenchError(f"ngspice reported '{line}' on {deck}; see {log}")
    if analysis and not re.search(r"(?i)transient analysis|doing analysis", text):
        raise BenchError(f"{deck} ran no analysis; see {log}")


class Session:
    """One netlist loaded once into ngspice in pipe mode, then run many times with altered sources.

    Loading the kit's models and expanding a few hundred transistors took about 2 s of every
    short run of the spe bench, so runs of one netlist share a process. Each run's log holds its
    own output, and the first one also the loading. The CPU time printed for a run is what the
    process used since the one before.
    """

    def __init__(self, setting, name, body, title=None):
        self.setting = setting
        self.deck = setting.folder / f"{name}.sp"
        includes = "".join(f".include \"{path}\"\n" for path in [setting.header, setting.netlist, *setting.includes])
        self.deck.write_text(f"* {title or name}\n{includes}{body}\n.end\n")
        command = ["nice", "-n", str(setting.niceness), "ngspice", "-p", str(self.deck)]
        self.process = subprocess.Popen(command, cwd=setting.folder, stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, text=True, bufsize=1)
        with RUNNING_LOCK:
            RUNNING.add(self.process)
        self.count = 0
        self.used = 0.0
        self.pending = self._send("set wr_singlescale\nset wr_vecnames")
        check_log(self.pending, self.deck, self.deck, analysis=False)

    def _cpu(self):
        fields = Path(f"/proc/{self.process.pid}/stat").read_text().rsplit(")", 1)[1].split()
        return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")

    def _send(self, commands):
        """Send commands and return the output up to a marker echoed after them."""
        self.count += 1
        marker = f"fairtap_session_mark_{self.count}"
        try:
            self.process.stdin.write(f"{commands}\necho {marker}\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise BenchError(f"ngspice on {self.deck} has stopped") from None
        lines = []
        for line in self.process.stdout:
            if line.strip() == marker:
                return "".join(lines)
            lines.append(line)
        raise BenchError(f"ngspice on {self.deck} stopped before the end of its commands; last output: "
                         f"{''.join(lines[-5:]).strip()}")

    def run(self, name, commands, strict=False):
        """Run control commands as one named run; its log is NAME.log, and any error raises."""
        log = self.setting.folder / f"{name}.log"
        with slot():
            output = self._send(commands)
        used = self._cpu()
        print(f"ngspice {name}: {used - self.used:.1f} s CPU", file=sys.stderr, flush=True)
        self.used = used
        text = "\n".join(line for line in (self.pending + output).splitlines() if "Reference value" not in line)
        self.pending = ""
        log.write_text(text)
        check_log(text, self.deck, log, strict)
        return text

    def close(self, failed=False):
        """Quit ngspice and reap it; an exit code other than 0 raises, unless the bench has already failed."""
        if failed:
            self.process.kill()
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
        except BrokenPipeError:
            pass
        self.process.stdout.read()
        self.process.stdout.close()
        _, status, _ = os.wait4(self.process.pid, 0)
        with RUNNING_LOCK:
            RUNNING.discard(self.process)
        self.process.returncode = os.waitstatus_to_exitcode(status)
        if self.process.returncode != 0 and not failed:
            raise BenchError(f"ngspice exited {self.process.returncode} on {self.deck}")


def measures(log, names):
    """The values of named .meas results in a log; a missing one raises."""
    found = {}
    for name in names:
        match = re.search(rf"(?im)^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", log)
        if not match:
            raise BenchError(f"measure {name} is missing from the log")
        found[name] = float(match.group(1))
    return found


def thresholds(setting, name):
    """Vlo, Vguard and Vhi of vwin as a dict, from a DC sweep of its input."""
    vdd = setting.vdd
    body = [f"vdd vdd 0 {vdd}",
            "vctrl vc 0 0",
            "xwin vc vlow vhigh vguard vdd 0 vwin",
            # Each comparator switches inside one point of a 1 mV sweep, and 2 mV points from 0.3 V up
            # moved no threshold by more than 0.5 mV (typical and fast) at under half the points
            f".dc vctrl 0.3 {vdd} 2m",
            f".meas dc vlo find v(vc) when v(vlow)={vdd / 2} fall=1",
            f".meas dc vguard find v(vc) when v(vguard)={vdd / 2} fall=1",
            f".meas dc vhi find v(vc) when v(vhigh)={vdd / 2} rise=1"]
    values = measures(run(setting, name, "\n".join(body)), ["vlo", "vguard", "vhi"])
    if not 0 < values["vlo"] < values["vguard"] < values["vhi"] < vdd:
        raise BenchError(f"vwin thresholds out of order: {values}")
    return values


def window(setting, name):
    """Vlo and Vhi of vwin."""
    values = thresholds(setting, name)
    return values["vlo"], values["vhi"]
