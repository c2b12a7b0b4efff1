import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from fairtap_bench.ngspice import strict_failure  # noqa: E402

RECOVERED = """Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Note: True gmin stepping completed
Doing analysis at TEMP = 27.000000
"""

NOT_RECOVERED = """Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Warning: True gmin stepping failed
Note: Starting source stepping
Warning: source stepping failed
"""


def test_recovered_stepping_is_accepted():
    assert strict_failure(RECOVERED) is None


def test_stepping_that_never_completes_is_refused():
    assert strict_failure(NOT_RECOVERED) == "Warning: Dynamic gmin stepping failed"


def test_last_failed_stepping_is_refused_after_an_earlier_recovery():
    text = RECOVERED + "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
    assert strict_failure(text) == "Warning: Dynamic gmin stepping failed"


def test_other_failures_and_singular_matrix_are_refused():
    assert strict_failure("Timestep failed at 3 ns\n" + RECOVERED) == "Timestep failed at 3 ns"
    assert strict_failure(RECOVERED + "Warning: singular matrix:  check node x\n").startswith("Warning: singular")


def test_clean_log_passes():
    assert strict_failure("Doing analysis at TEMP = 27.000000\nNo. of Data Rows : 3462\n") is None
