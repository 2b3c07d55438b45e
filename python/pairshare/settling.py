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


def time_constant(time, signal, start, end, high=0.1, low=0.01):
    """Closed-loop time constant from the approach of signal to its final value between start and end.

    The window holds the points whose distance from the value at end lies between low and high
    of the step from start to end. The final value is fitted with the exponential rather than
    taken from the end, so that the end of the window does not steepen the fit.
    """
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    if time.shape != signal.shape or time.ndim != 1 or time.size < 2:
        raise MeasurementError("settling needs two equal-length vectors")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise MeasurementError("the settling record holds a non-finite sample")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("the settling record's time does not rise")
    if not 0 < low < high < 1:
        raise MeasurementError("the window fractions must satisfy 0 < low < high < 1")
    if not time[0] <= start < end <= time[-1]:
        raise MeasurementError("the amplify phase does not lie inside the record")

    inside = (time >= start) & (time <= end)
    moment, value = time[inside], signal[inside]
    final = np.interp(end, time, signal)
    step = final - np.interp(start, time, signal)
    if abs(step) < 1e-3:
        raise MeasurementError(f"a step of {step * 1e3:.2f} mV is too small to settle from")
    distance = np.abs(value - final)
    first = np.nonzero(distance >= high * abs(step))[0]
    last = np.nonzero(distance >= low * abs(step))[0]
    if first.size == 0 or last.size == 0 or last[-1] <= first[-1]:
        raise MeasurementError("the residue does not approach its final value inside the amplify phase")
    window = slice(first[-1] + 1, last[-1] + 1)
    moment, value = moment[window] - moment[window][0], value[window]
    if moment.size < 8:
        raise MeasurementError(f"only {moment.size} points between {high:g} and {low:g} of the step: the record is too coarse")

    def misfit(tau):
        basis = np.column_stack([np.ones(moment.size), np.exp(-moment / tau)])
        solution, *_ = np.linalg.lstsq(basis, value, rcond=None)
        return float(np.sum((basis @ solution - value) ** 2))

    # golden-section search on log(tau), with the final value and amplitude solved at each trial
    span = moment[-1]
    lower, upper = np.log(span / 50), np.log(span * 20)
    ratio = (np.sqrt(5) - 1) / 2
    left, right = upper - ratio * (upper - lower), lower + ratio * (upper - lower)
    misfit_left, misfit_right = misfit(np.exp(left)), misfit(np.exp(right))
    for _ in range(80):
        if misfit_left < misfit_right:
            upper, right, misfit_right = right, left, misfit_left
            left = upper - ratio * (upper - lower)
            misfit_left = misfit(np.exp(left))
        else:
            lower, left, misfit_left = left, right, misfit_right
            right = lower + ratio * (upper - lower)
            misfit_right = misfit(np.exp(right))
    tau = float(np.exp((lower + upper) / 2))
    if not np.log(span / 50) + 1e-3 < np.log(tau) < np.log(span * 20) - 1e-3:
        raise MeasurementError("the approach is not exponential inside the window")
    return tau


def settling_constants(time, signal, start, end, high=0.1, low=0.01):
    """Closed-loop time constants in the interval from start to end."""
    return float((end - start) / time_constant(time, signal, start, end, high, low))


def fewest(values):
    """The smallest of several figures, with its index."""
    values = np.asarray(values, float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasurementError("no settling figure, or a non-finite one")
    index = int(np.argmin(values))
    return float(values[index]), index
