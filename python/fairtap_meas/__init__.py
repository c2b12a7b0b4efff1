"""Waveform measurements behind the figures the fairtap benches print."""

from .charge import cycle_charges, cycle_offsets, static_phase_error
from .edges import crossings, cycle_errors, duty_cycles, largest_magnitude, lock_error, spacing_errors
from .inputs import MeasurementError
from .line import NotBracketed, choose_band, edge_delays, fitted_lock_voltage, lane_window, lock_voltage
from .loopgain import loop_beta
from .search import zero_crossing
from .supply import average_power, net_charge
from .wrdata import read_wrdata

__all__ = [
    "MeasurementError",
    "NotBracketed",
    "average_power",
    "choose_band",
    "crossings",
    "cycle_charges",
    "cycle_errors",
    "cycle_offsets",
    "duty_cycles",
    "edge_delays",
    "fitted_lock_voltage",
    "lane_window",
    "largest_magnitude",
    "lock_error",
    "lock_voltage",
    "loop_beta",
    "net_charge",
    "read_wrdata",
    "spacing_errors",
    "static_phase_error",
    "zero_crossing",
]
