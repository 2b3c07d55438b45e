import shutil
import subprocess

import pytest

from pairshare import MeasurementError
from pairshare.trim import code_parameter_expression, linear_control
from pairshare.waveform import crossings, read_raw, value_at


def ngspice():
    path = shutil.which("ngspice")
    if path is None:
        pytest.fail("ngspice is not installed")
    return path

def planted_offset_deck(offsets, search=linear_control, bow=0.0):
    """A deck whose 'amplifiers' have planted input offsets, removed by the trim code in 0.25 mV steps."""
    lines = ["planted trim offsets", ".param vdd = 1.2"]
    for index, offset in enumerate(offsets):
        name = f"trim{index}"
        lines.append(f".param {name} = 0")
        bits = []
        for bit in range(6):
            lines.append(f"v{name}_{bit} {name}_{bit} 0 {{{code_parameter_expression(name, bit)}}}")
            bits.append(f"{2 ** bit}*v({name}_{bit})/1.2")
        code = " + ".join(bits)
        lines.append(f"b{name} error{index} 0 v = {-offset} + ({code} - 31.5)*0.25e-3 + {bow}*({code} - 31.5)^2")
        lines.append(f"r{name} error{index} 0 1k")
    lines.append(".control")
    searches = [(f"trim{index}", f"v(error{index})") for index in range(len(offsets))]
    lines.append(search(searches, "tran 1n 10n", "5n"))
    lines.append("tran 1n 10n")
    for index in range(len(offsets)):
        lines.append(f"meas tran final{index} find v(error{index}) at=5n")
        lines.append(f'echo "residual{index} = $&final{index}"')
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"

def run_deck(tmp_path, text):
    deck = tmp_path / "deck.sp"
    deck.write_text(text)
    done = subprocess.run([ngspice(), "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    return done.stdout

def test_trim_search_removes_a_planted_5_mv_offset(tmp_path):
    out = run_deck(tmp_path, planted_offset_deck([5e-3]))
    code = int(float(out.split("trim trim0 code")[1].split()[0]))
    assert code in (51, 52)
    residual = float(out.split("residual0 =")[1].split()[0])
    assert abs(residual) <= 0.125e-3 + 1e-9

def test_trim_search_rejects_bad_requests():
    with pytest.raises(MeasurementError):
        linear_control([], "tran 1n 10n", "5n")
    with pytest.raises(MeasurementError):
        linear_control([("a", "v(x)"), ("a", "v(y)")], "tran 1n 10n", "5n")

def test_raw_reader_and_crossings_on_a_known_ramp(tmp_path):
    deck = """ramp
v1 a 0 pwl(0 0 10n 1)
r1 a 0 1k
.tran 0.1n 10n
.control
set filetype=binary
run
write ramp.raw v(a)
set filetype=ascii
write ramp.txt v(a)
.endc
.end
"""
    run_deck(tmp_path, deck)
    for name in ("ramp.raw", "ramp.txt"):
        vectors = read_raw(tmp_path / name)
        time, signal = vectors["time"], vectors["v(a)"]
        assert value_at(time, signal, 2.5e-9)[0] == pytest.approx(0.25, abs=1e-6)
        assert crossings(time, signal, 0.7)[0] == pytest.approx(7e-9, abs=1e-12)
        assert crossings(time, signal, 0.7, "fall").size == 0

def test_raw_reader_rejects_garbage(tmp_path):
    path = tmp_path / "bad.raw"
    path.write_text("not a raw file\n")
    with pytest.raises(MeasurementError):
        read_raw(path)
    with pytest.raises(MeasurementError):
        crossings([0.0], [1.0], 0.5)


def test_linear_search_removes_planted_offsets_in_both_orders(tmp_path):
    out = run_deck(tmp_path, planted_offset_deck([5.1e-3, -3.1e-3], linear_control))
    assert int(float(out.split("trim trim0 code")[1].split()[0])) == 52
    assert int(float(out.split("trim trim1 code")[1].split()[0])) == 19
    out = run_deck(tmp_path, planted_offset_deck([-3.1e-3, 5.1e-3], linear_control))
    assert int(float(out.split("trim trim0 code")[1].split()[0])) == 19
    assert int(float(out.split("trim trim1 code")[1].split()[0])) == 52


def test_linear_search_lands_within_a_step_on_a_bowed_trim(tmp_path):
    out = run_deck(tmp_path, planted_offset_deck([5e-3], linear_control, bow=2e-7))
    residual = float(out.split("residual0 =")[1].split()[0])
    assert abs(residual) <= 0.25e-3


def test_linear_search_clamps_and_refuses_a_falling_error(tmp_path):
    out = run_deck(tmp_path, planted_offset_deck([12e-3], linear_control))
    assert int(float(out.split("trim trim0 code")[1].split()[0])) == 63
    with pytest.raises(MeasurementError):
        linear_control([("a", "v(x)")], "tran 1n 10n", "5n", low=40, high=24)
