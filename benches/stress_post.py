#!/usr/bin/env python3
"""Largest terminal voltage of any MOS device in the pair cores of the stress run."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from pairshare import MeasurementError  # noqa: E402
from pairshare.stress import max_terminal_voltage, mos_devices, netlist_text  # noqa: E402
from pairshare.waveform import read_raw  # noqa: E402

try:
    folder = Path(os.environ["SIGNOFF_DIR"])
    devices = mos_devices(netlist_text(folder / "run.sp"), cells=["pair_core"])
    value, device, pair, moment = max_terminal_voltage(read_raw(folder / "stress.raw"), devices)
except (MeasurementError, KeyError, OSError, ValueError) as problem:
    print(f"stress_post: {problem}")
    sys.exit(1)

print(f"note: {len(devices)} devices; worst |V{pair}| on {device} at {moment * 1e9:.2f} ns")
print(f"max_terminal_v = {value:.4f}")
