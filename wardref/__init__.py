"""Measurements of the wardref voltage reference's ngspice runs."""

from .measure import box_drift_ppm, psrr_at_db, settling_time, spot_noise, supply_gain, worst
from .raw import RawError, read_raw

__all__ = ["RawError", "box_drift_ppm", "psrr_at_db", "read_raw", "settling_time", "spot_noise", "supply_gain", "worst"]
