#!/usr/bin/env python3
"""Stage 1 residue error at the end of amplify against 2 v - D Vref, as a share of the 0.8 V span."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from pairshare import MeasurementError  # noqa: E402
from pairshare.deck import VREF  # noqa: E402
from pairshare.pairrecord import records  # noqa: E402
from pairshare.settling import error_percent  # noqa: E402

WARMUP = 4

try:
    folder = Path(os.environ["SIGNOFF_DIR"])
    stage = records(folder / "residue.raw", float(os.environ["SIGNOFF_VDDD"]), WARMUP)["stage_a"]
    ideal = 2 * stage["input"] - stage["decision"] * VREF
    error = error_percent(stage["residue"], ideal, 2 * VREF)
except (MeasurementError, KeyError, OSError) as problem:
    print(f"residue_post: {problem}")
    sys.exit(1)

for value, decision, measured, wanted in zip(stage["input"], stage["decision"], stage["residue"], ideal):
    print(f"note: input {value * 1e3:8.2f} mV  d {decision:+d}  residue {measured * 1e3:8.2f} mV  error {(measured - wanted) * 1e3:+.3f} mV")
print(f"error_pct = {error:.4f}")
