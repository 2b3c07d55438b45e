import numpy as np
import pytest

from pairshare import MeasurementError
from pairshare.settling import fewest, settling_constants, time_constant

START, END = 5e-9, 46e-9


def amplify_record(tau, final=0.36, slew=None, spacing=0.2e-9, offset=0.0):
    """An output that slews at slew V/s from zero and then settles exponentially, on an uneven time grid."""
    time = np.cumsum(np.full(400, spacing) * (1 + 0.3 * np.sin(np.arange(400))))
    signal = np.zeros_like(time)
    reach, begin = 0.0, 0.0
    if slew is not None:
        reach = max(abs(final) - slew * tau, 0.0) / slew
        begin = np.sign(final) * slew * reach
        ramp = (time >= START) & (time < START + reach)
        signal[ramp] = np.sign(final) * slew * (time[ramp] - START)
    linear = time >= START + reach
    signal[linear] = final + (begin - final) * np.exp(-(time[linear] - START - reach) / tau)
    return time, signal + offset


def test_time_constant_of_an_exponential():
    time, signal = amplify_record(3e-9)
    assert time_constant(time, signal, START, END) == pytest.approx(3e-9, rel=1e-3)
    assert settling_constants(time, signal, START, END) == pytest.approx(41e-9 / 3e-9, rel=1e-3)


def test_twice_the_time_constant_reads_half_the_constants():
    time, signal = amplify_record(6e-9)
    assert settling_constants(time, signal, START, END) == pytest.approx(41e-9 / 6e-9, rel=1e-2)


def test_slewing_and_sign_do_not_move_the_linear_time_constant():
    time, signal = amplify_record(3e-9, final=-0.36, slew=0.05e9, offset=0.6)
    assert time_constant(time, signal, START, END) == pytest.approx(3e-9, rel=1e-3)


def test_unsettled_end_does_not_steepen_the_fit():
    # at 41 ns and tau 8 ns the end still lies 0.6 % of the step from the final value
    time, signal = amplify_record(8e-9)
    assert time_constant(time, signal, START, END, high=0.2, low=0.03) == pytest.approx(8e-9, rel=2e-2)


def test_fewest_in_both_orders():
    assert fewest([14.0, 12.5]) == (12.5, 1)
    assert fewest([12.5, 14.0]) == (12.5, 0)
    with pytest.raises(MeasurementError):
        fewest([])
    with pytest.raises(MeasurementError):
        fewest([12.0, np.nan])


def test_coarse_missing_and_garbled_records_fail():
    time, signal = amplify_record(3e-9, spacing=2e-9)
    with pytest.raises(MeasurementError, match="too coarse"):
        time_constant(time, signal, START, END)
    time, signal = amplify_record(3e-9)
    broken = signal.copy()
    broken[100] = np.nan
    with pytest.raises(MeasurementError):
        time_constant(time, broken, START, END)
    with pytest.raises(MeasurementError):
        time_constant(time, signal[:-1], START, END)
    with pytest.raises(MeasurementError):
        time_constant(time[::-1], signal, START, END)
    with pytest.raises(MeasurementError):
        time_constant(time, signal, END, START)
    with pytest.raises(MeasurementError):
        time_constant(time, signal, START, time[-1] * 2)
    with pytest.raises(MeasurementError, match="too small"):
        time_constant(time, signal * 1e-3, START, END)
