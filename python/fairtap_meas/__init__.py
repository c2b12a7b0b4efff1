"""Waveform measurements behind the figures the fairtap benches print."""

from .edges import crossings, cycle_errors, duty_cycles, largest_magnitude, lock_error, spacing_errors
from .inputs import MeasurementError
from .loopgain import loop_beta
from .search import zero_crossing
from .supply import average_power, net_charge
from .wrdata import read_wrdata

__all__ = [
    "MeasurementError",
    "average_power",
    "crossings",
    "cycle_errors",
    "duty_cycles",
    "largest_magnitude",
    "lock_error",
    "loop_beta",
    "net_charge",
    "read_wrdata",
    "spacing_errors",
    "zero_crossing",
]
