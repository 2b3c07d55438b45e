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
    first = start_time(TIME, SUPPLY, 1.2, {"a": settle(2e-6), "b": settle(3e-6)}, finals)
    second = start_time(TIME, SUPPLY, 1.2, {"a": settle(3e-6), "b": settle(2e-6)}, finals)
    assert first == pytest.approx(3e-6 - 0.9e-6, abs=2e-8)
    assert second == pytest.approx(first)


def test_currents_settled_before_the_supply_give_zero():
    assert start_time(TIME, SUPPLY, 1.2, {"a": settle(0.5e-6)}, {"a": 20e-6}) == 0.0


def test_dead_generator_fails():
    with pytest.raises(MeasurementError, match="dead"):
        start_time(TIME, SUPPLY, 1.2, {"a": np.zeros_like(TIME)}, {"a": 20e-6})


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
