"""Raw decisions through the correction logic in Icarus, and the ideal pipeline that tests it.

Timing (clk high is the p1 half; correction captures on the rising clk edge): sample n is taken by
stage 1 at the falling clk edge after rising edge n. Stage 1's decisions are captured at edge
n+1, stages 2 and 3 at n+2, stages 4 and 5 at n+3, stage 6 and the flash at n+4, and the code of
sample n is read after edge n+5.
"""

import shutil
import subprocess
from pathlib import Path

import numpy as np

from . import MeasurementError

ROOT = Path(__file__).resolve().parents[2]
CAPTURE_EDGE = (1, 2, 2, 3, 3, 4)
FLASH_EDGE = 4
LATENCY = 5


def ideal_decisions(voltage, vref):
    """Per-sample (high[n, 6], low[n, 6], flash[n, 3]) of an ideal six-stage 1.5-bit pipeline and flash."""
    value = np.asarray(voltage, float).copy()
    count = value.size
    high, low = np.zeros((count, 6), int), np.zeros((count, 6), int)
    for stage in range(6):
        high[:, stage] = value >= vref / 4
        low[:, stage] = value >= -vref / 4
        value = 2 * value - (high[:, stage] + low[:, stage] - 1) * vref
    flash = np.column_stack([value >= vref / 2, value >= 0, value >= -vref / 2]).astype(int)
    return high, low, flash


def edge_vectors(high, low, flash):
    """Arrange per-sample decisions as the capture edges see them; edges before a decision see zeros."""
    count = high.shape[0]
    edges = count + LATENCY + 1
    high_e, low_e, flash_e = np.zeros((edges, 6), int), np.zeros((edges, 6), int), np.zeros((edges, 3), int)
    for stage, offset in enumerate(CAPTURE_EDGE):
        high_e[offset : offset + count, stage] = high[:, stage]
        low_e[offset : offset + count, stage] = low[:, stage]
    flash_e[FLASH_EDGE : FLASH_EDGE + count] = flash
    return high_e, low_e, flash_e


def write_vectors(path, high, low, flash):
    """One line per edge: six high bits, six low bits (stage 1 first) and the three flash bits."""
    high, low, flash = (np.asarray(array, int) for array in (high, low, flash))
    if high.shape[1:] != (6,) or low.shape != high.shape or flash.shape != (high.shape[0], 3):
        raise MeasurementError("decision arrays have the wrong shape")
    if high.shape[0] > 4096:
        raise MeasurementError("more than 4096 edges")
    with open(path, "w") as stream:
        for h, l, f in zip(high, low, flash):
            # replay_tb takes stage 6 at the left of each field (bit 6 down to 1)
            stream.write("".join(str(b) for b in h[::-1]) + "".join(str(b) for b in l[::-1]) + "".join(str(b) for b in f) + "\n")


def replay(high, low, flash, folder):
    """Codes read after each edge from rtl/correction.sv in Icarus."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise MeasurementError(f"{tool} is not installed")
    vectors, codes, binary = folder / "vectors.mem", folder / "codes.txt", folder / "replay.vvp"
    write_vectors(vectors, high, low, flash)
    sources = [ROOT / "rtl" / "correction.sv", ROOT / "benches" / "replay_tb.sv"]
    build = subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + [str(s) for s in sources], capture_output=True, text=True)
    if build.returncode:
        raise MeasurementError("iverilog failed: " + build.stdout + build.stderr)
    run = subprocess.run(["vvp", "-n", str(binary), f"+vectors={vectors}", f"+count={len(high)}", f"+codes={codes}"],
                         capture_output=True, text=True, timeout=300)
    if run.returncode or "fatal" in run.stdout.lower():
        raise MeasurementError("replay failed: " + run.stdout + run.stderr)
    values = [int(line) for line in codes.read_text().split()]
    if len(values) != len(high):
        raise MeasurementError(f"replay wrote {len(values)} codes for {len(high)} edges")
    return np.array(values)
