"""Touwave's measurements: figures from the data files that ngspice's benches write.

Plain numpy; each function checks its input and raises MeasureError with a
message that says what is wrong, rather than return a figure it cannot stand by.
"""

from .errors import MeasureError, NotSettledError
from .report import emit, read_figures, worst
from .rf import (BOLTZMANN, T0, available_power_dbm, band_stats, compression_point,
                 differential_impedance, emf_peak_from_dbm, iip3_dbm, least_mu, mixed_mode,
                 noise_figure_db, s11_db, stability_mu, z_to_s)
from .transient import fundamental, settling_time, time_in_band, tone_envelope
from .wrdata import read_wrdata

__all__ = [
    "MeasureError", "NotSettledError", "read_wrdata", "band_stats", "noise_figure_db",
    "differential_impedance", "s11_db", "z_to_s", "mixed_mode", "stability_mu",
    "least_mu", "fundamental", "available_power_dbm", "emf_peak_from_dbm",
    "compression_point", "iip3_dbm", "settling_time", "time_in_band", "tone_envelope", "worst", "emit",
    "read_figures", "BOLTZMANN", "T0",
]
