import numpy as np
import pytest

from pairshare import MeasurementError
from pairshare.codes import capture, code_error, ideal_code, rms_difference


def test_ideal_code_known_points():
    vref = 0.4
    assert ideal_code(0.0, vref) == 128
    assert ideal_code(-vref, vref) == 0
    assert ideal_code(0.1, vref) == 160
    assert ideal_code(-0.1, vref) == 96
    assert ideal_code(vref * 0.999, vref) == 255
    assert ideal_code(vref * 1.5, vref) == 255
    assert ideal_code(-vref * 1.5, vref) == 0
    assert ideal_code(1.5 * vref / 128, vref) == 129


def test_ideal_code_rejects_bad_reference():
    with pytest.raises(MeasurementError):
        ideal_code(0.1, 0.0)


def square(time, edges_at, start=0.0, high=1.2):
    level = np.full(time.shape, start)
    for moment in edges_at:
        level = np.where(time >= moment, high - level, level)
    return level


def test_capture_reads_levels_and_flags_late_moves():
    time = np.linspace(0, 100e-9, 100001)
    edges = [20e-9, 60e-9]
    early = square(time, [10e-9, 50e-9], start=0.0)
    late = square(time, [20.1e-9], start=0.0)
    bits, violations = capture(time, {"early": early, "late": late}, edges, 0.6, 0.3e-9, 0.2e-9)
    assert bits["early"].tolist() == [1, 0]
    assert bits["late"].tolist() == [0, 1]
    assert [name for name, _, _ in violations] == ["late"]
    assert violations[0][2] == pytest.approx(20.1e-9, abs=2e-12)


def test_capture_setup_side():
    time = np.linspace(0, 100e-9, 100001)
    signal = square(time, [19.8e-9])
    _, violations = capture(time, {"s": signal}, [20e-9], 0.6, 0.3e-9, 0.2e-9)
    assert len(violations) == 1
    _, violations = capture(time, {"s": signal}, [20e-9], 0.6, 0.1e-9, 0.2e-9)
    assert violations == []


def test_capture_rejects_garbled_and_outside():
    time = np.linspace(0, 100e-9, 1001)
    signal = square(time, [10e-9])
    signal[5] = np.nan
    with pytest.raises(MeasurementError):
        capture(time, {"s": signal}, [50e-9], 0.6, 0.1e-9, 0.1e-9)
    with pytest.raises(MeasurementError):
        capture(time, {"s": square(time, [10e-9])}, [150e-9], 0.6, 0.1e-9, 0.1e-9)
    with pytest.raises(MeasurementError):
        capture(time, {"s": square(time, [10e-9])[:-1]}, [50e-9], 0.6, 0.1e-9, 0.1e-9)


def test_code_error_worst_in_both_orders():
    assert code_error([1, -3, 0], [0, 0, 0]) == 3
    assert code_error([-3, 1, 0], [0, 0, 0]) == 3
    assert code_error([130, 126], [128, 128]) == 2
    with pytest.raises(MeasurementError):
        code_error([1, 2], [1])
    with pytest.raises(MeasurementError):
        code_error([], [])


def test_rms_difference():
    assert rms_difference([1, -1, 1, -1], [0, 0, 0, 0]) == pytest.approx(1.0)
    assert rms_difference([2, 0], [0, 0]) == pytest.approx(np.sqrt(2))
    with pytest.raises(MeasurementError):
        rms_difference([1], [])
