"""Per-sample records of pair 1 inside the adc, read from a saved transient.

Sample n is taken by stage 1 at the n-th falling edge of p1e. Stage 1's residue is read at the
next falling edge of p2e (where stage 2 samples it) and stage 2's at the falling edge of p1e
after that (where stage 3 samples it). Decisions are read at the same instants.
"""

import numpy as np

from . import MeasurementError
from .waveform import crossings, read_raw, value_at


def records(path, vddd, skip):
    vectors = read_raw(path)
    for name in ("v(vinp)", "v(vinn)", "v(xadc.p1e)", "v(xadc.p2e)", "v(xadc.o1p)", "v(xadc.o1n)",
                 "v(d1h)", "v(d1l)", "v(d2h)", "v(d2l)"):
        if name not in vectors:
            raise MeasurementError(f"{path} has no {name}")
    time = vectors["time"]
    stage_a = crossings(time, vectors["v(xadc.p1e)"], vddd / 2, "fall")
    stage_b = crossings(time, vectors["v(xadc.p2e)"], vddd / 2, "fall")
    amplified_a, amplified_b = [], []
    for instant in stage_a:
        after = stage_b[stage_b > instant]
        if after.size == 0:
            break
        following = stage_a[stage_a > after[0]]
        if following.size == 0:
            break
        amplified_a.append(after[0])
        amplified_b.append(following[0])
    count = len(amplified_a)
    if count <= skip + 3:
        raise MeasurementError(f"only {count} whole samples in {path}")
    sampled, end_a, end_b = stage_a[skip:count], np.array(amplified_a[skip:]), np.array(amplified_b[skip:])

    def level(name, instants):
        return (value_at(time, vectors[name], instants) > vddd / 2).astype(int)

    difference = vectors["v(xadc.o1p)"] - vectors["v(xadc.o1n)"]
    return {
        "stage_a": {
            "input": value_at(time, vectors["v(vinp)"] - vectors["v(vinn)"], sampled),
            "decision": level("v(d1h)", end_a) + level("v(d1l)", end_a) - 1,
            "residue": value_at(time, difference, end_a),
        },
        "stage_b": {
            "decision": level("v(d2h)", end_b) + level("v(d2l)", end_b) - 1,
            "residue": value_at(time, difference, end_b),
        },
    }
