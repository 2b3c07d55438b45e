#!/usr/bin/env python3
"""Stage 1 residue error at the end of amplify against 2 v - D Vref, as a share of the 0.8 V span, and its settling."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from generate import RESIDUE_LEVELS, SETTLING_LEVEL  # noqa: E402
from pairshare import MeasurementError  # noqa: E402
from pairshare.deck import VREF  # noqa: E402
from pairshare.pairrecord import records  # noqa: E402
from pairshare.settling import error_percent, settling_constants  # noqa: E402
from pairshare.waveform import crossings, read_raw, value_at  # noqa: E402

WARMUP = 4


def settling(path, vddd):
    """Time constants of stage 1 in its last amplify phase, which the deck gives to the settling level.

    The drift deck saves no amplify phase and has no settling cycle, which gives None.
    """
    vectors = read_raw(path)
    if "v(xadc.amp2)" not in vectors:
        return None
    time = vectors["time"]
    starts = crossings(time, vectors["v(xadc.amp2)"], vddd / 2, "rise")
    ends = crossings(time, vectors["v(xadc.p2e)"], vddd / 2, "fall")
    sampled = crossings(time, vectors["v(xadc.p1e)"], vddd / 2, "fall")
    if starts.size == 0 or ends.size == 0 or ends[-1] < starts[-1]:
        raise MeasurementError(f"{path} ends before its last amplify phase")
    start = starts[starts < ends[-1]][-1]
    end = ends[-1]
    level = value_at(time, vectors["v(vinp)"] - vectors["v(vinn)"], sampled[sampled < start][-1])[0]
    if abs(level - SETTLING_LEVEL * VREF) > 5e-3:
        raise MeasurementError(f"the last amplify phase holds {level * 1e3:.1f} mV, not the settling level")
    difference = vectors["v(xadc.o1p)"] - vectors["v(xadc.o1n)"]
    return settling_constants(time, difference, start, end), end - start


try:
    folder = Path(os.environ["SIGNOFF_DIR"])
    vddd = float(os.environ["SIGNOFF_VDDD"])
    stage = records(folder / "residue.raw", vddd, WARMUP)["stage_a"]
    count = len(RESIDUE_LEVELS)
    if stage["input"].size < count:
        raise MeasurementError(f"{stage['input'].size} residues where {count} are needed")
    stage = {key: np.asarray(value)[:count] for key, value in stage.items()}
    ideal = 2 * stage["input"] - stage["decision"] * VREF
    error = error_percent(stage["residue"], ideal, 2 * VREF)
    settled = settling(folder / "residue.raw", vddd)
except (MeasurementError, KeyError, OSError, IndexError) as problem:
    print(f"residue_post: {problem}")
    sys.exit(1)

for value, decision, measured, wanted in zip(stage["input"], stage["decision"], stage["residue"], ideal):
    print(f"note: input {value * 1e3:8.2f} mV  d {decision:+d}  residue {measured * 1e3:8.2f} mV  error {(measured - wanted) * 1e3:+.3f} mV")
print(f"error_pct = {error:.4f}")
if settled is not None:
    constants, amplify = settled
    print(f"note: net amplify time {amplify * 1e9:.2f} ns, closed-loop time constant {amplify / constants * 1e9:.3f} ns at {SETTLING_LEVEL:g} Vref")
    print(f"settling_constants = {constants:.3f}")
