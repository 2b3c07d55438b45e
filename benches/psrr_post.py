#!/usr/bin/env python3
"""1 MHz supply tone in pair 1's output residue, referred to the input through the pair gain of 4."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from generate import PSRR_SAMPLES as SAMPLES  # noqa: E402
from pairshare import MeasurementError  # noqa: E402
from pairshare.deck import PERIOD, VREF  # noqa: E402
from pairshare.pairrecord import records  # noqa: E402
from pairshare.spectrum import tone_amplitude  # noqa: E402

WARMUP, TONE, PAIR_GAIN = 4, 1e6, 4.0

try:
    folder = Path(os.environ["SIGNOFF_DIR"])
    residue = records(folder / "psrr.raw", float(os.environ["SIGNOFF_VDDD"]), WARMUP)["stage_b"]["residue"]
    if residue.size < SAMPLES:
        raise MeasurementError(f"{residue.size} residues where {SAMPLES} are needed")
    residue = residue[:SAMPLES]
    amplitude = tone_amplitude(residue, TONE, 1 / PERIOD)
    if amplitude <= 0:
        raise MeasurementError("no tone found in the residues")
    level = 20 * np.log10(amplitude / PAIR_GAIN / VREF)
except (MeasurementError, KeyError, OSError) as problem:
    print(f"psrr_post: {problem}")
    sys.exit(1)

print(f"note: tone in the residue {amplitude * 1e6:.1f} uV peak, residue mean {residue.mean() * 1e3:.2f} mV")
print(f"supply_tone_dbfs = {level:.2f}")
