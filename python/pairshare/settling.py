"""Settling of a sampled residue."""

import numpy as np

from . import MeasurementError


def settling_time(time, signal, start, tolerance, final=None):
    """Time after start at which signal enters and stays within tolerance of final (default: its last value)."""
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    if time.shape != signal.shape or time.size < 2:
        raise MeasurementError("settling needs two equal-length vectors")
    if tolerance <= 0:
        raise MeasurementError("tolerance must be positive")
    window = time >= start
    if not np.any(window):
        raise MeasurementError("start lies after the record")
    target = signal[-1] if final is None else final
    outside = np.nonzero(window & (np.abs(signal - target) > tolerance))[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == time.size - 1:
        raise MeasurementError("the signal never settles within the record")
    return float(time[last + 1] - start)


def error_percent(measured, ideal, span):
    """Worst |measured - ideal| as a percentage of span."""
    measured, ideal = np.asarray(measured, float), np.asarray(ideal, float)
    if measured.shape != ideal.shape or measured.size == 0:
        raise MeasurementError("residue records are empty or of unequal length")
    if span <= 0:
        raise MeasurementError("span must be positive")
    return float(100 * np.max(np.abs(measured - ideal)) / span)
