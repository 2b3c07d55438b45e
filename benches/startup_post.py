#!/usr/bin/env python3
"""Start-up time of bias_gen for each supply ramp, against final currents from the full-supply operating point."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from pairshare import MeasurementError  # noqa: E402
from pairshare.startup import start_time  # noqa: E402
from pairshare.waveform import read_raw  # noqa: E402

try:
    folder = Path(os.environ["SIGNOFF_DIR"])
    supply = float(os.environ["SIGNOFF_VDD"])
    finals, vcmi_final = {}, None
    for line in (folder / "run.log").read_text().splitlines():
        if line.startswith("note: final current"):
            words = line.split()
            finals[f"i(vsense{words[3]})"] = float(words[4])
        elif line.startswith("note: final vcmi"):
            vcmi_final = float(line.split()[3])
    if len(finals) != 3:
        raise MeasurementError(f"found {len(finals)} of the 3 final currents in run.log")
    if vcmi_final is None:
        raise MeasurementError("no final vcmi in run.log")
    times, vcmi_times = [], []
    for name in ("startup_fast.raw", "startup_slow.raw"):
        vectors = read_raw(folder / name)
        currents = {key: vectors[key] for key in finals}
        times.append(start_time(vectors["time"], vectors["v(vdda)"], supply, currents, finals))
        # vcmi is held to 1 mV, not to the 10 % of the currents
        vcmi_times.append(start_time(vectors["time"], vectors["v(vdda)"], supply, {"vcmi": vectors["v(vcmi)"]},
                                     {"vcmi": vcmi_final}, tolerance=1e-3 / vcmi_final))
except (MeasurementError, KeyError, OSError, ValueError, IndexError) as problem:
    print(f"startup_post: {problem}")
    sys.exit(1)

print("note: final currents " + " ".join(f"{value * 1e6:.2f} uA" for value in finals.values()))
for ramp, (value, reason), (vcmi_time, vcmi_reason) in zip(("100 ns", "10 us"), times, vcmi_times):
    print(f"note: {ramp} ramp")
    if reason:
        print(f"note: {reason}; the figure is the record's length after the supply reached 90 %, a lower bound")
    print(f"note: vcmi within 1 mV of {vcmi_final:.4f} V after {vcmi_time * 1e6:.3f} us{' (' + vcmi_reason + ')' if vcmi_reason else ''}")
    print(f"start_time_us = {value * 1e6:.4f}")
