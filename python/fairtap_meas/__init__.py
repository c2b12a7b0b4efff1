"""Waveform measurements behind the figures the fairtap benches print."""

from .charge import cycle_charges, cycle_offsets, static_phase_error
from .check import correction, edges_per_cycle, lane_boundaries, start_error, steered_level
from .edges import crossings, cycle_errors, duty_cycles, largest_magnitude, lock_error, spacing_errors
from .fits import (exponential_time_constant, fit_delay, fitted_delay, fitted_gain, fitted_voltage,
                   lag_time_constant, paired_delays, stop_level)
from .hold import detector_zero, power_law_level
from .inputs import MeasurementError
from .line import (NotBracketed, choose_band, edge_delays, fitted_delay_at, fitted_lock_voltage, lane_duties,
                   lane_window, lock_voltage, search_gaps)
from .loopgain import loop_beta
from .search import zero_crossing
from .step import step_agreement, step_beta, step_response
from .supply import average_power, net_charge
from .tables import pick_band, table_lock
from .wrdata import read_wrdata

__all__ = [
    "MeasurementError",
    "NotBracketed",
    "average_power",
    "choose_band",
    "correction",
    "crossings",
    "cycle_charges",
    "cycle_errors",
    "cycle_offsets",
    "detector_zero",
    "duty_cycles",
    "edge_delays",
    "edges_per_cycle",
    "exponential_time_constant",
    "fit_delay",
    "fitted_delay",
    "fitted_delay_at",
    "fitted_gain",
    "fitted_lock_voltage",
    "fitted_voltage",
    "lane_boundaries",
    "lane_duties",
    "lag_time_constant",
    "lane_window",
    "largest_magnitude",
    "lock_error",
    "lock_voltage",
    "loop_beta",
    "net_charge",
    "paired_delays",
    "pick_band",
    "power_law_level",
    "read_wrdata",
    "search_gaps",
    "spacing_errors",
    "start_error",
    "static_phase_error",
    "step_agreement",
    "step_beta",
    "step_response",
    "steered_level",
    "stop_level",
    "table_lock",
    "zero_crossing",
]
