import numpy as np
import pytest

from pairshare import MeasurementError
from pairshare.codes import ideal_code
from pairshare.replay import LATENCY, edge_vectors, ideal_decisions, replay

VREF = 0.4


def test_ideal_pipeline_through_correction_gives_ideal_codes(tmp_path):
    rng = np.random.default_rng(7)
    voltage = np.r_[rng.uniform(-VREF, VREF, 300), -VREF, VREF * 0.9999, 0.0, VREF / 128, -VREF / 128]
    high, low, flash = ideal_decisions(voltage, VREF)
    codes = replay(*edge_vectors(high, low, flash), tmp_path)
    assert codes[LATENCY : LATENCY + voltage.size].tolist() == ideal_code(voltage, VREF).tolist()


def test_redundancy_absorbs_a_late_threshold(tmp_path):
    voltage = np.linspace(-0.3, 0.3, 97) + 0.0007
    high, low, flash = ideal_decisions(voltage, VREF)
    # stage 1's high comparator misplaced by 40 mV: the later stages see a residue inside the redundancy range
    value = voltage.copy()
    moved_high = (value >= VREF / 4 + 0.04).astype(int)
    high[:, 0] = moved_high
    residue = 2 * value - (moved_high + low[:, 0] - 1) * VREF
    h2, l2, f2 = ideal_decisions(residue, VREF)
    high[:, 1:], low[:, 1:] = h2[:, :5], l2[:, :5]
    # stage 6 residue of the shifted chain goes to the flash
    chain = residue.copy()
    for stage in range(5):
        chain = 2 * chain - (h2[:, stage] + l2[:, stage] - 1) * VREF
    flash = np.column_stack([chain >= VREF / 2, chain >= 0, chain >= -VREF / 2]).astype(int)
    codes = replay(*edge_vectors(high, low, flash), tmp_path)
    assert codes[LATENCY : LATENCY + voltage.size].tolist() == ideal_code(voltage, VREF).tolist()


def test_skew_by_one_edge_is_not_absorbed(tmp_path):
    voltage = np.random.default_rng(2).uniform(-VREF, VREF, 64)
    high, low, flash = ideal_decisions(voltage, VREF)
    high_e, low_e, flash_e = edge_vectors(high, low, flash)
    high_e[:, 1] = np.roll(high_e[:, 1], 1)
    low_e[:, 1] = np.roll(low_e[:, 1], 1)
    codes = replay(high_e, low_e, flash_e, tmp_path)
    errors = np.abs(codes[LATENCY : LATENCY + voltage.size] - ideal_code(voltage, VREF))
    assert errors.max() >= 16


def test_replay_rejects_bad_shapes(tmp_path):
    with pytest.raises(MeasurementError):
        replay(np.zeros((4, 5), int), np.zeros((4, 5), int), np.zeros((4, 3), int), tmp_path)
