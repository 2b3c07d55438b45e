#!/usr/bin/env python3
"""gamma of stage 1 and stage 2 from the seeded level sequence of benches/gamma.sp."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from pairshare import MeasurementError  # noqa: E402
from pairshare.deck import VREF  # noqa: E402
from pairshare.gamma import pair_gamma  # noqa: E402
from pairshare.pairrecord import records  # noqa: E402

# the last warmup sample is kept as the previous sample of the first level
WARMUP = 3

try:
    folder = Path(os.environ["SIGNOFF_DIR"])
    record = records(folder / "gamma.raw", float(os.environ["SIGNOFF_VDDD"]), WARMUP)
    first, second = pair_gamma(record["stage_a"], record["stage_b"], VREF)
except (MeasurementError, KeyError, OSError) as problem:
    print(f"gamma_post: {problem}")
    sys.exit(1)

for name, fit in (("stage 1", first), ("stage 2", second)):
    terms = ", ".join(f"{term} {value:.3g}" for term, value in fit["coefficients"].items())
    if fit["step"] is not None:
        terms += f", DAC step {fit['step'] * 1e3:.3f} mV"
    print(f"note: {name} coefficients {terms}; largest term {fit['worst']}; "
          f"condition {fit['condition']:.3g}, rms left {fit['rms_left'] * 1e6:.1f} uV")
print(f"gamma_abs = {first['gamma']:.4g}")
print(f"gamma_abs = {second['gamma']:.4g}")
