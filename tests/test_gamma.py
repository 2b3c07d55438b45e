import numpy as np
import pytest

from pairshare import MeasurementError
from pairshare.gamma import fit, level_sequence, pair_gamma, synthetic_pair

VREF = 0.4
LEVELS = np.array([0.0, 0.1, -0.1, 0.7, -0.7]) * VREF


def sequence(levels=LEVELS, repeats=12, seed=3):
    return level_sequence(levels, repeats, seed)


def test_synthetic_pair_reads_twice_its_coefficient():
    a, b = synthetic_pair(sequence(), VREF, coefficient_b=5e-4)
    first, second = pair_gamma(a, b)
    assert first["gamma"] == pytest.approx(1e-3, rel=1e-6)
    assert first["worst"] == "stage_b_previous"
    assert first["gain"] == pytest.approx(2.0, rel=1e-9)
    assert second["gamma"] < 1e-9


def test_sign_of_the_coefficient_does_not_matter():
    a, b = synthetic_pair(sequence(), VREF, coefficient_b=-5e-4)
    first, _ = pair_gamma(a, b)
    assert first["gamma"] == pytest.approx(1e-3, rel=1e-6)
    assert first["coefficients"]["stage_b_previous"] == pytest.approx(-5e-4, rel=1e-6)


def test_memory_on_stage_a_own_capacitors_is_seen():
    a, b = synthetic_pair(sequence(), VREF, coefficient_a=6e-4)
    first, _ = pair_gamma(a, b)
    assert first["gamma"] == pytest.approx(1.2e-3, rel=1e-6)
    assert first["worst"] == "stage_a_previous"


def test_worst_coefficient_in_both_orders():
    a, b = synthetic_pair(sequence(), VREF, coefficient_a=2e-4, coefficient_b=5e-4)
    first, _ = pair_gamma(a, b)
    assert first["worst"] == "stage_b_previous"
    assert first["gamma"] == pytest.approx(1e-3, rel=1e-6)
    a, b = synthetic_pair(sequence(), VREF, coefficient_a=5e-4, coefficient_b=2e-4)
    first, _ = pair_gamma(a, b)
    assert first["worst"] == "stage_a_previous"
    assert first["gamma"] == pytest.approx(1e-3, rel=1e-6)


def test_offset_and_gain_error_are_fitted_out():
    a, b = synthetic_pair(sequence(), VREF, coefficient_b=5e-4, gain=1.99, offset=3e-3)
    first, _ = pair_gamma(a, b)
    assert first["gamma"] == pytest.approx(1.99 * 5e-4, rel=1e-6)
    assert first["offset"] == pytest.approx(3e-3, rel=1e-6)


def test_collinear_three_level_set_fails():
    a, b = synthetic_pair(sequence(np.array([0.0, 0.7, -0.7]) * VREF), VREF, coefficient_b=5e-4)
    with pytest.raises(MeasurementError, match="ill-conditioned"):
        pair_gamma(a, b)


def test_missing_and_garbled_inputs_fail():
    a, b = synthetic_pair(sequence(), VREF, coefficient_b=5e-4)
    broken = dict(a, residue=a["residue"].copy())
    broken["residue"][4] = np.nan
    with pytest.raises(MeasurementError):
        pair_gamma(broken, b)
    with pytest.raises(MeasurementError):
        pair_gamma({"input": a["input"], "decision": a["decision"]}, b)
    with pytest.raises(MeasurementError):
        fit(a["residue"][:5], a["input"][:5], a["decision"][:5], {"p": a["residue"][:5]})
    with pytest.raises(MeasurementError):
        fit(a["residue"], a["input"], a["decision"][:-1], {"p": a["residue"]})
