import numpy as np
import pytest

from pairshare import MeasurementError
from pairshare.pairrecord import records

PERIOD = 100e-9


def write_ascii_raw(path, vectors):
    names = list(vectors)
    count = len(vectors[names[0]])
    lines = ["Title: synthetic", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {count}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(count):
        lines.append(f" {point}\t{vectors[names[0]][point]:.12e}")
        lines += [f"\t{vectors[name][point]:.12e}" for name in names[1:]]
    path.write_text("\n".join(lines) + "\n")


def test_records_pick_residues_and_decisions_at_the_sampling_edges(tmp_path):
    time = np.arange(0, 8 * PERIOD, 0.1e-9)
    phase = time % PERIOD
    p1e = np.where((phase > 2e-9) & (phase < 50e-9), 1.2, 0.0)
    p2e = np.where(phase > 52e-9, 1.2, 0.0)
    cycle = np.floor(time / PERIOD)
    # each amplify phase holds its residue until 0.5 ns after the sampling edge that reads it
    late = time - 0.5e-9
    late_cycle, late_phase = np.floor(late / PERIOD), late % PERIOD
    output = np.where(late_phase >= 50e-9, 0.01 * (late_cycle + 1), -0.02 * late_cycle)
    vectors = {
        "time": time,
        "v(vinp)": 0.6 + 0.005 * cycle, "v(vinn)": 0.6 - 0.005 * cycle,
        "v(xadc.p1e)": p1e, "v(xadc.p2e)": p2e,
        "v(xadc.o1p)": 0.6 + output / 2, "v(xadc.o1n)": 0.6 - output / 2,
        "v(d1h)": np.where(cycle >= 3, 1.2, 0.0), "v(d1l)": np.full(time.size, 1.2),
        "v(d2h)": np.zeros(time.size), "v(d2l)": np.where(cycle >= 5, 0.0, 1.2),
    }
    write_ascii_raw(tmp_path / "pair.raw", vectors)
    found = records(tmp_path / "pair.raw", 1.2, skip=1)
    a, b = found["stage_a"], found["stage_b"]
    assert a["input"][:3] == pytest.approx([0.01, 0.02, 0.03], abs=1e-9)
    assert a["residue"][:3] == pytest.approx([0.02, 0.03, 0.04], abs=1e-6)
    assert b["residue"][:3] == pytest.approx([-0.04, -0.06, -0.08], abs=1e-6)
    assert a["decision"][:4].tolist() == [0, 0, 1, 1]
    assert b["decision"][:5].tolist() == [0, 0, 0, -1, -1]


def test_records_fail_on_a_missing_vector(tmp_path):
    time = np.arange(0, 2 * PERIOD, 1e-9)
    write_ascii_raw(tmp_path / "short.raw", {"time": time, "v(vinp)": time})
    with pytest.raises(MeasurementError):
        records(tmp_path / "short.raw", 1.2, skip=0)
