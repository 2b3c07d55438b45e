import shutil
import subprocess

import numpy as np
import pytest

from pairshare import MeasurementError
from pairshare.loop import middlebrook_control

F1, RC4, GAIN = 1e6, 500.0, 1000.0


def expected_margin(c4):
    frequency = np.logspace(3, 10, 200001)
    s = 2j * np.pi * frequency
    pole = 1 / (1 + s / (2 * np.pi * F1))
    shunt = 1e3 / (1 + s * 1e3 * c4)
    z_in = 1e3 + shunt
    loop = GAIN * pole * z_in / (z_in + 1e3) * shunt / z_in
    cross = np.argmin(np.abs(np.abs(loop) - 1))
    return 180 + np.degrees(np.angle(loop[cross])), 20 * np.log10(abs(loop[0]))


def deck(c4, differential):
    legs = ["p", "n"] if differential else ["p"]
    lines = ["middlebrook known answer"]
    for leg in legs:
        other = "n" if leg == "p" else "p"
        # inverting amplifier with one pole, 1 kohm output resistance, divider with a shunt pole
        lines += [
            f"e1{leg} x{leg} 0 fb{leg} 0 -{GAIN}" if not differential else f"e1{leg} x{leg} 0 fb{leg} fb{other} -{GAIN / 2}",
            f"r1{leg} x{leg} y{leg} 1k",
            f"c1{leg} y{leg} 0 {1 / (2 * np.pi * 1e3 * F1):.6e}",
            f"e2{leg} z{leg} 0 y{leg} 0 1",
            f"r2{leg} z{leg} ret{leg} 1k",
            f"vinj{leg} fwd{leg} ret{leg} dc 0 ac 0",
            f"iinj{leg} 0 ret{leg} dc 0 ac 0",
            f"r3{leg} fwd{leg} fb{leg} 1k",
            f"r4{leg} fb{leg} 0 1k",
            f"c4{leg} fb{leg} 0 {c4:.6e}",
        ]
    lines.append(".control")
    sources = [(f"vinj{leg}", f"iinj{leg}", f"fwd{leg}", f"ret{leg}", 1 if leg == "p" else -1) for leg in legs]
    lines.append(middlebrook_control("loop", sources, "dec 200 1k 10g").rstrip())
    lines += ['echo "pm = $&loop_pm"', 'echo "dc = $&loop_dc"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(tmp_path, text):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    (tmp_path / "loop.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "loop.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    values = {}
    for line in done.stdout.splitlines():
        if " = " in line and line.split(" = ")[0].strip() in ("pm", "dc"):
            values[line.split(" = ")[0].strip()] = float(line.split(" = ")[1])
    return values


@pytest.mark.parametrize("c4", [1e-12, 4e-12])
def test_single_ended_loop_margin(tmp_path, c4):
    margin, dc = expected_margin(c4)
    found = run(tmp_path, deck(c4, differential=False))
    assert found["pm"] == pytest.approx(margin, abs=0.5)
    assert found["dc"] == pytest.approx(dc, abs=0.05)


def test_differential_loop_margin(tmp_path):
    margin, dc = expected_margin(2e-12)
    found = run(tmp_path, deck(2e-12, differential=True))
    assert found["pm"] == pytest.approx(margin, abs=0.5)
    assert found["dc"] == pytest.approx(dc, abs=0.05)


def test_bad_legs_are_refused():
    with pytest.raises(MeasurementError):
        middlebrook_control("x", [])
    with pytest.raises(MeasurementError):
        middlebrook_control("x", [("v", "i", "a", "b", 0)])
