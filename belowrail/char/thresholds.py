"""Measurement thresholds of the shipped Liberty as delay.Thresholds."""
from . import delay


def thresholds_of(conventions):
    """Delay at the library's delay threshold, input and output alike; slew between its lower and upper
    slew thresholds, times slew_derate_from_library."""
    low, high = conventions.slew_thresholds
    level = conventions.delay_threshold
    return delay.Thresholds(level, level, level, level, low, high, conventions.slew_derate)
