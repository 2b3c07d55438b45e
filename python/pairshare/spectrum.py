"""SNDR of a coherently sampled sine."""

import numpy as np

from . import MeasurementError


def sndr(samples, signal_bin=None):
    """SNDR in dB of a record holding a whole number of sine periods (rectangular window).

    The signal is the largest non-DC bin unless signal_bin is given; everything else but DC is
    noise and distortion.
    """
    samples = np.asarray(samples, float)
    if samples.ndim != 1 or samples.size < 8 or not np.all(np.isfinite(samples)):
        raise MeasurementError("a record of eight or more finite samples is needed")
    power = np.abs(np.fft.rfft(samples - samples.mean())) ** 2
    power[0] = 0.0
    if signal_bin is None:
        signal_bin = int(np.argmax(power))
    if not 0 < signal_bin < power.size:
        raise MeasurementError("the signal bin lies outside the spectrum")
    signal = power[signal_bin]
    rest = power.sum() - signal
    if signal <= 0:
        raise MeasurementError("no signal in the record")
    if rest <= 0:
        return float("inf")
    return float(10 * np.log10(signal / rest))


def enob(sndr_db):
    return (sndr_db - 1.76) / 6.02


def coherent_frequency(sample_rate, samples, target):
    """The frequency nearest target with an odd whole number of periods in the record."""
    periods = max(1, int(round(target * samples / sample_rate)))
    if periods % 2 == 0:
        periods -= 1
    return periods * sample_rate / samples, periods


def tone_amplitude(samples, frequency, sample_rate):
    """Peak amplitude of one tone in a record that holds a whole number of its periods."""
    samples = np.asarray(samples, float)
    if samples.ndim != 1 or samples.size < 4 or not np.all(np.isfinite(samples)):
        raise MeasurementError("a record of four or more finite samples is needed")
    periods = frequency * samples.size / sample_rate
    if abs(periods - round(periods)) > 1e-6 or round(periods) == 0:
        raise MeasurementError("the record does not hold a whole number of the tone's periods")
    phase = 2 * np.pi * frequency / sample_rate * np.arange(samples.size)
    return float(2 * abs(np.sum((samples - samples.mean()) * np.exp(-1j * phase))) / samples.size)
