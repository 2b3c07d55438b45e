import numpy as np
import pytest

from pairshare import MeasurementError
from pairshare.linearity import ramp_linearity
from pairshare.settling import error_percent, settling_time
from pairshare.spectrum import coherent_frequency, enob, sndr


def test_settling_time_of_an_exponential():
    time = np.linspace(0, 100e-9, 20001)
    tau = 5e-9
    signal = 0.4 * (1 - np.exp(-time / tau))
    found = settling_time(time, signal, 0.0, 0.4 * 1e-3, final=0.4)
    assert found == pytest.approx(tau * np.log(1e3), rel=2e-3)
    slower = 0.4 * (1 - np.exp(-time / (2 * tau)))
    assert settling_time(time, slower, 0.0, 0.4 * 1e-3, final=0.4) == pytest.approx(2 * tau * np.log(1e3), rel=2e-3)


def test_settling_never_reached_fails():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(MeasurementError):
        settling_time(time, time * 1e6, 0.0, 1e-6, final=1.0)
    with pytest.raises(MeasurementError):
        settling_time(time, time[:-1], 0.0, 1e-3)


def test_error_percent_worst_in_both_orders():
    assert error_percent([0.101, 0.2], [0.1, 0.2], 0.8) == pytest.approx(0.125)
    assert error_percent([0.2, 0.099], [0.2, 0.1], 0.8) == pytest.approx(0.125)
    assert error_percent([0.2, 0.1032], [0.2, 0.1], 0.8) == pytest.approx(0.4)
    with pytest.raises(MeasurementError):
        error_percent([], [], 0.8)
    with pytest.raises(MeasurementError):
        error_percent([0.1], [0.1], 0.0)


def test_sndr_of_a_known_signal_and_noise():
    count = 4096
    frequency, periods = coherent_frequency(10e6, count, 4.98e6 / 4)
    assert periods % 2 == 1
    n = np.arange(count)
    sine = np.sin(2 * np.pi * periods * n / count)
    noise = np.random.default_rng(1).standard_normal(count) * 0.01
    expected = 10 * np.log10(0.5 / np.mean(noise ** 2))
    assert sndr(sine + noise) == pytest.approx(expected, abs=0.2)
    assert sndr(sine + 2 * noise) == pytest.approx(expected - 6.02, abs=0.2)


def test_sndr_of_an_ideal_eight_bit_quantizer():
    count = 4096
    _, periods = coherent_frequency(10e6, count, 1e6)
    n = np.arange(count)
    codes = np.floor(128 * (0.999 * np.sin(2 * np.pi * periods * n / count) + 1))
    assert sndr(codes) == pytest.approx(49.9, abs=0.5)
    assert enob(sndr(codes)) == pytest.approx(8.0, abs=0.1)


def test_sndr_rejects_garbled_records():
    with pytest.raises(MeasurementError):
        sndr([1.0, 2.0])
    with pytest.raises(MeasurementError):
        sndr(np.r_[np.ones(10), np.nan])
    with pytest.raises(MeasurementError):
        sndr(np.ones(64))


def test_ramp_linearity_finds_a_wide_and_a_narrow_code():
    codes = np.repeat(np.arange(256), 20)
    codes = np.r_[codes, np.full(10, 100)]
    codes = codes[~((codes == 200) & (np.arange(codes.size) % 2 == 0))]
    dnl, inl = ramp_linearity(codes)
    assert dnl[100 - 1] == pytest.approx(30 / np.mean(np.r_[np.full(253, 20.0), 30, 10]) - 1, rel=1e-6)
    assert dnl[200 - 1] < -0.4
    assert dnl[100 - 1] > 0.4
    assert abs(dnl[50 - 1]) < 0.01


def test_ramp_linearity_rejects_missing_codes():
    codes = np.repeat(np.arange(256), 4)
    with pytest.raises(MeasurementError, match="missing"):
        ramp_linearity(codes[codes != 77])
    with pytest.raises(MeasurementError):
        ramp_linearity(np.array([], dtype=int))
    with pytest.raises(MeasurementError):
        ramp_linearity(np.array([0, 300]))


def test_tone_amplitude_known_and_rejects_non_whole_periods():
    from pairshare.spectrum import tone_amplitude

    n = np.arange(80)
    record = 0.3 + 1e-3 * np.sin(2 * np.pi * 1e6 * n / 10e6 + 0.4) + 2e-3 * np.sin(2 * np.pi * 3e6 * n / 10e6)
    assert tone_amplitude(record, 1e6, 10e6) == pytest.approx(1e-3, rel=1e-9)
    assert tone_amplitude(record, 3e6, 10e6) == pytest.approx(2e-3, rel=1e-9)
    with pytest.raises(MeasurementError):
        tone_amplitude(record, 1.01e6, 10e6)
    with pytest.raises(MeasurementError):
        tone_amplitude(np.r_[record, np.nan], 1e6, 10e6)
