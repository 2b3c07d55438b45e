#!/usr/bin/env python3
"""gamma of stage 1 and stage 2 from the seeded level sequence of benches/gamma.sp."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from pairshare import MeasurementError  # noqa: E402
from pairshare.gamma import pair_gamma  # noqa: E402
from pairshare.pairrecord import records  # noqa: E402

WARMUP = 4

try:
    folder = Path(os.environ["SIGNOFF_DIR"])
    record = records(folder / "gamma.raw", float(os.environ["SIGNOFF_VDDD"]), WARMUP)
    stage_a, stage_b = record["stage_a"], dict(record["stage_b"], input=record["stage_a"]["residue"])
    first, second = pair_gamma(stage_a, stage_b)
except (MeasurementError, KeyError, OSError) as problem:
    print(f"gamma_post: {problem}")
    sys.exit(1)

for name, fit in (("stage 1", first), ("stage 2", second)):
    print(f"note: {name} gain {fit['gain']:.5f}, worst term {fit['worst']}, condition {fit['condition']:.3g}")
print(f"gamma_abs = {first['gamma']:.4g}")
print(f"gamma_abs = {second['gamma']:.4g}")
