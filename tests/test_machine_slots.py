"""Machine-wide cap on ngspice runs: lock files shared by every bench process."""

import subprocess
import sys
import threading
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from fairtap_bench.ngspice import (MACHINE_DIR_VARIABLE, MACHINE_VARIABLE, BenchError,  # noqa: E402
                                   machine_slot, machine_slots)


def test_unset_leaves_no_cap():
    assert machine_slots({}) is None
    with machine_slot(None) as index:
        assert index is None


def test_setting_gives_folder_and_count(tmp_path):
    folder, count = machine_slots({MACHINE_VARIABLE: "3", MACHINE_DIR_VARIABLE: str(tmp_path / "slots")})
    assert count == 3
    assert folder.is_dir()


@pytest.mark.parametrize("setting", [
    {MACHINE_VARIABLE: "0", MACHINE_DIR_VARIABLE: "/tmp"},
    {MACHINE_VARIABLE: "two", MACHINE_DIR_VARIABLE: "/tmp"},
    {MACHINE_VARIABLE: "2"},
    {MACHINE_DIR_VARIABLE: "/tmp"},
], ids=["zero", "garbled", "no folder", "no count"])
def test_bad_setting_fails(setting):
    with pytest.raises(BenchError):
        machine_slots(setting)


def test_slots_are_distinct_while_held(tmp_path):
    machine = (tmp_path, 2)
    with machine_slot(machine) as first:
        with machine_slot(machine) as second:
            assert {first, second} == {0, 1}


def test_a_third_run_waits_until_a_slot_is_freed(tmp_path):
    machine = (tmp_path, 2)
    got = []
    with machine_slot(machine), machine_slot(machine) as second:
        waiter = threading.Thread(target=lambda: got.append(machine_slot(machine).__enter__()))
        waiter.start()
        waiter.join(1.0)
        assert waiter.is_alive() and not got
    waiter.join(30.0)
    assert got and got[0] in (0, 1)


def test_another_process_holds_a_slot(tmp_path):
    """A slot held by a second process is never handed out here."""
    holder = subprocess.Popen(
        [sys.executable, "-c",
         "import fcntl, sys, time\n"
         f"handle = open({str(tmp_path / 'slot0')!r}, 'a')\n"
         "fcntl.flock(handle, fcntl.LOCK_EX)\n"
         "print('held', flush=True)\n"
         "sys.stdin.read()\n"],
        stdin=subprocess.PIPE, stdout=subprocess.PIPE, text=True)
    try:
        assert holder.stdout.readline().strip() == "held"
        with machine_slot((tmp_path, 2)) as index:
            assert index == 1
    finally:
        holder.stdin.close()
        holder.wait(10)
