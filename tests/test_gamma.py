import sys
from pathlib import Path

import numpy as np
import pytest

from pairshare import MeasurementError
from pairshare.gamma import fit, group_levels, level_sequence, pair_gamma, segments_gamma, synthetic_pair

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import generate  # noqa: E402

VREF = 0.4
TIGHT = 2e-5


def bench_sequence(levels=generate.GAMMA_LEVELS, repeats=generate.GAMMA_REPEATS, seed=generate.GAMMA_SEED):
    # the warmup sample ahead of the sequence only serves as its first previous sample
    return np.concatenate([[0.0], level_sequence(np.asarray(levels) * VREF, repeats, seed)])


def gammas(**memory):
    a, b = synthetic_pair(bench_sequence(), VREF, **memory)
    return pair_gamma(a, b, VREF)


def test_set_coefficient_reads_twice_its_value():
    first, second = gammas(coefficient_b=5e-4)
    assert first["gamma"] == pytest.approx(1e-3, rel=1e-6)
    assert first["coefficients"]["stage_b_previous"] == pytest.approx(5e-4, rel=1e-6)
    assert first["worst"] == "stage_b_previous"
    assert second["gamma"] < TIGHT


def test_sign_of_the_coefficient_does_not_matter():
    first, _ = gammas(coefficient_b=-5e-4)
    assert first["gamma"] == pytest.approx(1e-3, rel=1e-6)
    assert first["coefficients"]["stage_b_previous"] == pytest.approx(-5e-4, rel=1e-6)


def test_static_nonlinearity_without_memory_reads_no_gamma():
    first, second = gammas(bow=1e-3)
    assert first["gamma"] < TIGHT
    assert second["gamma"] < TIGHT


def test_static_nonlinearity_does_not_move_a_set_coefficient():
    first, second = gammas(coefficient_b=5e-4, bow=1e-3, gain=1.99, offset=3e-3)
    assert first["gamma"] == pytest.approx(1e-3, rel=1e-3)
    assert second["gamma"] < TIGHT


def test_memory_of_stage_a_does_not_read_in_stage_b():
    first, second = gammas(coefficient_b=2.5e-4, bow=1e-3)
    assert first["gamma"] == pytest.approx(5e-4, rel=1e-3)
    assert second["gamma"] < TIGHT


def test_memory_of_stage_b_does_not_read_in_stage_a():
    first, second = gammas(memory_b={"stage_b_previous": 2.5e-4}, bow=1e-3)
    assert second["gamma"] == pytest.approx(5e-4, rel=1e-3)
    assert second["worst"] == "stage_b_previous"
    assert first["gamma"] < TIGHT


def test_stage_b_memory_of_stage_a_residue_is_seen():
    _, second = gammas(memory_b={"stage_a_previous": -3e-4})
    assert second["gamma"] == pytest.approx(6e-4, rel=1e-3)
    assert second["worst"] == "stage_a_previous"


def test_own_memory_of_stage_a_is_seen():
    first, _ = gammas(coefficient_a=6e-4, coefficient_b=1e-4)
    assert first["gamma"] == pytest.approx(1.2e-3, rel=1e-3)
    assert first["worst"] == "stage_a_previous"
    assert first["coefficients"]["stage_b_previous"] == pytest.approx(1e-4, rel=1e-2)


def test_worst_coefficient_in_both_orders():
    _, second = gammas(memory_b={"stage_a_previous": 2e-4, "stage_b_previous": 5e-4})
    assert second["worst"] == "stage_b_previous"
    assert second["gamma"] == pytest.approx(1e-3, rel=1e-3)
    _, second = gammas(memory_b={"stage_a_previous": 5e-4, "stage_b_previous": 2e-4})
    assert second["worst"] == "stage_a_previous"
    assert second["gamma"] == pytest.approx(1e-3, rel=1e-3)
    first, _ = gammas(coefficient_a=2e-4, coefficient_b=5e-4)
    assert first["worst"] == "stage_b_previous"
    assert first["gamma"] == pytest.approx(1e-3, rel=1e-3)
    first, _ = gammas(coefficient_a=5e-4, coefficient_b=2e-4)
    assert first["worst"] == "stage_a_previous"
    assert first["gamma"] == pytest.approx(1e-3, rel=1e-3)


def test_static_terms_follow_the_levels():
    first, _ = gammas(offset=3e-3)
    levels = np.unique(np.asarray(generate.GAMMA_LEVELS) * VREF)
    ideal = 2 * levels - np.where(levels > VREF / 4, 1, np.where(levels < -VREF / 4, -1, 0)) * VREF + 3e-3
    assert first["static"] == pytest.approx(list(ideal), abs=1e-9)


def test_bench_levels_straddle_stage_b_thresholds():
    levels = np.asarray(generate.GAMMA_LEVELS) * VREF
    decisions = np.where(levels > VREF / 4, 1, np.where(levels < -VREF / 4, -1, 0))
    residue = 2 * levels - decisions * VREF
    assert len(levels) >= 7
    for threshold in (VREF / 4, -VREF / 4):
        side = np.sign(threshold)
        assert np.any((residue * side > 0) & (np.abs(residue) < VREF / 4))
        assert np.any((residue * side > 0) & (np.abs(residue) > VREF / 4))
    assert np.max(np.abs(residue)) < VREF / 2


def test_decision_changing_within_a_level_is_fitted_out():
    a, b = synthetic_pair(bench_sequence(), VREF, memory_b={"stage_a_previous": 2.5e-4})
    level = np.isclose(a["input"], 0.1 * VREF)
    chosen = np.nonzero(level)[0][1]
    # stage B decides +1 once where its threshold sits high, and its DAC step is 0.2 % long
    b = dict(b, decision=b["decision"].copy(), residue=b["residue"].copy())
    b["decision"][chosen] += 1
    b["residue"][chosen] -= VREF * 1.002
    first, second = pair_gamma(a, b, VREF)
    assert second["step"] == pytest.approx(-2e-3 * VREF, rel=1e-3)
    assert second["gamma"] == pytest.approx(5e-4, rel=1e-3)
    assert first["step"] is None
    assert first["gamma"] < TIGHT


def split(record, size):
    # each segment starts with the last sample of the one before, as the bench's warmup replays it
    return [{key: value[start:start + size + 1] for key, value in record.items()}
            for start in range(0, record["input"].size - 1, size)]


def test_segments_read_as_one_run():
    a, b = synthetic_pair(bench_sequence(), VREF, coefficient_b=5e-4, memory_b={"stage_a_previous": -2e-4}, bow=1e-3)
    whole = pair_gamma(a, b, VREF)
    parts = list(zip(split(a, 7), split(b, 7)))
    assert len(parts) == generate.GAMMA_SEGMENTS
    joined = segments_gamma(parts, VREF)
    for single, segmented in zip(whole, joined):
        assert segmented["gamma"] == pytest.approx(single["gamma"], rel=1e-9)
        assert segmented["worst"] == single["worst"]
    assert joined[0]["gamma"] == pytest.approx(1e-3, rel=1e-3)
    assert joined[1]["gamma"] == pytest.approx(4e-4, rel=1e-2)


def test_segments_joined_end_to_end_differ():
    # sample pairs across a segment boundary that the runs never simulated give another fit
    a, b = synthetic_pair(bench_sequence(), VREF, coefficient_b=5e-4)
    parts = list(zip(split(a, 7), split(b, 7)))
    flat_a = {key: np.concatenate([part[0][key] for part in parts]) for key in a}
    flat_b = {key: np.concatenate([part[1][key] for part in parts]) for key in b}
    wrong, _ = pair_gamma(flat_a, flat_b, VREF)
    right, _ = segments_gamma(parts, VREF)
    assert abs(wrong["gamma"] - right["gamma"]) > 1e-5


def test_empty_or_short_segments_fail():
    a, b = synthetic_pair(bench_sequence(), VREF, coefficient_b=5e-4)
    with pytest.raises(MeasurementError):
        segments_gamma([], VREF)
    with pytest.raises(MeasurementError):
        segments_gamma([(a, b), ({key: value[:1] for key, value in a.items()}, {key: value[:1] for key, value in b.items()})], VREF)


def test_collinear_level_set_fails():
    # every residue on one side of stage B's thresholds, so stage B's residue is linear in stage A's
    a, b = synthetic_pair(bench_sequence([0.0, 0.7, -0.7], 7), VREF, coefficient_b=5e-4)
    with pytest.raises(MeasurementError, match="ill-conditioned|no variation"):
        pair_gamma(a, b, VREF)


def test_two_level_set_fails():
    a, b = synthetic_pair(level_sequence(np.array([0.1, 0.7]) * VREF, 10, 3), VREF, coefficient_b=5e-4)
    with pytest.raises(MeasurementError, match="ill-conditioned|no variation"):
        pair_gamma(a, b, VREF)


def test_too_few_samples_a_level_fail():
    a, b = synthetic_pair(bench_sequence(repeats=2), VREF, coefficient_b=5e-4)
    with pytest.raises(MeasurementError, match="fewer than"):
        pair_gamma(a, b, VREF)


def test_missing_and_garbled_inputs_fail():
    a, b = synthetic_pair(bench_sequence(), VREF, coefficient_b=5e-4)
    broken = dict(a, residue=a["residue"].copy())
    broken["residue"][4] = np.nan
    with pytest.raises(MeasurementError):
        pair_gamma(broken, b, VREF)
    with pytest.raises(MeasurementError):
        pair_gamma({"input": a["input"], "decision": a["decision"]}, b, VREF)
    with pytest.raises(MeasurementError):
        pair_gamma(a, {"residue": b["residue"]}, VREF)
    with pytest.raises(MeasurementError):
        pair_gamma(a, dict(b, residue=b["residue"][:-1]), VREF)
    with pytest.raises(MeasurementError):
        pair_gamma(dict(a, decision=a["decision"] * 2), b, VREF)
    with pytest.raises(MeasurementError):
        pair_gamma(dict(a, input=np.array(["x"] * a["input"].size)), b, VREF)
    labels = group_levels(a["input"])
    with pytest.raises(MeasurementError):
        fit(a["residue"], labels[:-1], {"p": a["residue"]})
    with pytest.raises(MeasurementError):
        fit(a["residue"], labels, {})


def test_level_grouping():
    labels = group_levels([0.1, 0.0, 0.1002, -0.0001, 0.2])
    assert list(labels) == [1, 0, 1, 0, 2]
    with pytest.raises(MeasurementError):
        group_levels([0.0, 0.004, 0.008, 0.012])
    with pytest.raises(MeasurementError):
        group_levels([0.0, np.inf])
    with pytest.raises(MeasurementError):
        group_levels([])
