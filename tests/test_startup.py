import numpy as np
import pytest

from pairshare import MeasurementError
from pairshare.startup import start_time

TIME = np.linspace(0, 10e-6, 10001)
SUPPLY = np.clip(TIME / 1e-6, 0, 1) * 1.2


def settle(at):
    return np.where(TIME < at, 0.0, 20e-6)


def test_start_time_is_the_later_current_in_both_orders():
    finals = {"a": 20e-6, "b": 20e-6}
    first, reason = start_time(TIME, SUPPLY, 1.2, {"a": settle(2e-6), "b": settle(3e-6)}, finals)
    second, _ = start_time(TIME, SUPPLY, 1.2, {"a": settle(3e-6), "b": settle(2e-6)}, finals)
    assert reason == ""
    assert first == pytest.approx(3e-6 - 0.9e-6, abs=2e-8)
    assert second == pytest.approx(first)


def test_currents_settled_before_the_supply_give_zero():
    assert start_time(TIME, SUPPLY, 1.2, {"a": settle(0.5e-6)}, {"a": 20e-6}) == (0.0, "")


def test_dead_generator_gives_the_record_length_as_a_lower_bound():
    value, reason = start_time(TIME, SUPPLY, 1.2, {"a": np.zeros_like(TIME)}, {"a": 20e-6})
    assert "dead" in reason
    assert value == pytest.approx(10e-6 - 0.9e-6, abs=2e-8)


def test_current_still_moving_at_the_end_gives_a_lower_bound():
    late = settle(3e-6)
    late[-1] = 30e-6
    value, reason = start_time(TIME, SUPPLY, 1.2, {"a": settle(1e-6), "b": late}, {"a": 20e-6, "b": 20e-6})
    assert "b has not settled" in reason
    assert value == pytest.approx(10e-6 - 0.9e-6, abs=2e-8)


def test_missing_or_garbled_inputs_fail():
    with pytest.raises(MeasurementError):
        start_time(TIME, SUPPLY, 1.2, {"a": settle(1e-6)}, {"b": 20e-6})
    with pytest.raises(MeasurementError):
        start_time(TIME, SUPPLY[:-1], 1.2, {"a": settle(1e-6)}, {"a": 20e-6})
    broken = settle(1e-6)
    broken[3] = np.nan
    with pytest.raises(MeasurementError):
        start_time(TIME, SUPPLY, 1.2, {"a": broken}, {"a": 20e-6})
    with pytest.raises(MeasurementError):
        start_time(TIME, SUPPLY * 0.5, 1.2, {"a": settle(1e-6)}, {"a": 20e-6})
