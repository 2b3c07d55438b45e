"""Ideal codes, decision capture at the clock edge and code errors."""

import numpy as np

from . import MeasurementError
from .waveform import crossings


def ideal_code(voltage, vref, bits=8):
    """floor(2^(bits-1) (v/vref + 1)), clamped to the code range, with no gain or offset fit."""
    voltage = np.asarray(voltage, float)
    if vref <= 0:
        raise MeasurementError("vref must be positive")
    full = 2 ** bits
    return np.clip(np.floor(full / 2 * (voltage / vref + 1)), 0, full - 1).astype(int)


def capture(time, signals, edges, threshold, setup, hold):
    """Logic levels of each signal at each edge, checking that none moves within setup before or hold after.

    Returns (bits, violations): bits[name] is an int array over the edges, violations a list of
    (name, edge time, crossing time) for every transition inside a window.
    """
    if setup < 0 or hold < 0:
        raise MeasurementError("setup and hold must not be negative")
    edges = np.asarray(edges, float)
    time = np.asarray(time, float)
    if edges.size == 0:
        raise MeasurementError("no capture edges")
    if edges.min() - setup < time[0] or edges.max() + hold > time[-1]:
        raise MeasurementError("a capture window lies outside the record")
    bits, violations = {}, []
    for name, signal in signals.items():
        signal = np.asarray(signal, float)
        if signal.shape != time.shape or not np.all(np.isfinite(signal)):
            raise MeasurementError(f"{name}: missing or garbled samples")
        bits[name] = (np.interp(edges, time, signal) > threshold).astype(int)
        moves = crossings(time, signal, threshold, "both")
        for edge in edges:
            inside = moves[(moves > edge - setup) & (moves < edge + hold)]
            violations.extend((name, float(edge), float(moment)) for moment in inside)
    return bits, violations


def code_error(codes, ideal):
    """Worst absolute difference between two code records of equal length."""
    codes, ideal = np.asarray(codes), np.asarray(ideal)
    if codes.shape != ideal.shape or codes.size == 0:
        raise MeasurementError("code records are empty or of unequal length")
    return int(np.max(np.abs(codes.astype(int) - ideal.astype(int))))


def rms_difference(codes, reference):
    """RMS difference between two code records of equal length, in LSB."""
    codes, reference = np.asarray(codes, float), np.asarray(reference, float)
    if codes.shape != reference.shape or codes.size == 0:
        raise MeasurementError("code records are empty or of unequal length")
    return float(np.sqrt(np.mean((codes - reference) ** 2)))
