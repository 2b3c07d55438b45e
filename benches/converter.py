#!/usr/bin/env python3
"""Whole converter on transistors: offset-trim search, then 128 cycles of one period of a sine at
0.95 of full scale, decisions captured at the rising clk edge and corrected in Icarus.

The 128 samples are simulated as two segments of 64 in parallel processes, each in its own
folder. Every process has the same netlist and seed, so the same mismatch draw, and takes the
trim codes that the search found on that draw. Each segment starts two cycles early at its own
phase of the sine.
"""

import json
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from pairshare import MeasurementError  # noqa: E402
from pairshare import deck  # noqa: E402
from pairshare.codes import capture, code_error, ideal_code  # noqa: E402
from pairshare.replay import FLASH_EDGE, LATENCY, replay  # noqa: E402
from pairshare.stress import max_terminal_voltage, mos_devices, netlist_text, touched_nodes  # noqa: E402
from pairshare.trim import linear_control  # noqa: E402
from pairshare.waveform import crossings, read_raw, value_at  # noqa: E402

SAMPLES, SEGMENTS, WARMUP = 128, 2, 2
AMPLITUDE = 0.95 * deck.VREF / 2
SETUP, HOLD = 0.3e-9, 0.2e-9
# Looser than the pair benches: the breakpoint grid holds the steps at the edges, and trtol 4
# gave the same decisions as trtol 2 with 15 % fewer Newton iterations.
OPTIONS = ".option klu rshunt=1e10 reltol=1e-3 trtol=4 vntol=1e-5 abstol=1e-10 method=gear"
MAX_STEP = 2e-9
# The first rising clk edge is 2 ns in. The grid ends about 2.9 ns after the amplify phases start
# (6.9 ns at tt, 9.7 ns at ss_cold and 5.4 ns at ff_hot), which covers the DAC switching. Any other
# corner keeps the ss_cold window.
GRID = dict(delay=2e-9, start=0.3e-9, stop=12.5e-9, spacing=0.25e-9)
GRID_STOP = {"tt": 9.75e-9, "ff_hot": 8.25e-9}
# The nominal circuit is exactly symmetric, so the flash's zero comparator sees no difference at all
# while the input sits at zero. A 0.2 mV differential offset on the input source keeps it from
# balancing once the input has reached pair 3; the ideal codes are taken from the input as sampled.
OFFSET = 0.2e-3
# the flash's input switch sees pair 3's outputs, which saturate with an overranged input
STRESSED_CELLS = ["pair_core", "flash", "bias_gen"]
SAVED = ["v(clk)", "v(vinp)", "v(vinn)", "v(xadc.p1e)"] + [f"v({name})" for name in deck.DECISIONS]


def fixture(title, amplitude, phase, codes=None):
    lines = deck.header(title) + [OPTIONS]
    # the first rising edge comes 2 ns in, so that its setup window lies inside the record
    lines += deck.supplies() + deck.clock(delay=2e-9)
    frequency = 1 / (SAMPLES * deck.PERIOD)
    lines += [f".param amplitude = {amplitude}"]
    lines += deck.sine_input("amplitude", frequency, 0, phase, OFFSET)
    lines += ["vrst_en rst_en 0 {vddd}"]
    for ota in (1, 2, 3):
        lines += deck.trim_sources(ota, f"trim{ota}", 32 if codes is None else codes[ota])
    lines += deck.adc_instance()
    grid = dict(GRID, stop=GRID_STOP.get(os.environ.get("SIGNOFF_CORNER"), GRID["stop"]))
    lines += deck.breakpoint_grid(**grid)
    return lines


def trim_deck():
    """One cycle at zero input per trial; each OTA's summing-node difference at the end of stage A's amplify phase."""
    searches = [(f"trim{ota}", f"v(xadc.xpair{ota}.xcore.sump)-v(xadc.xpair{ota}.xcore.sumn)") for ota in (1, 2, 3)]
    lines = fixture("converter trim search", 0, 0)
    lines += [".control", "save " + " ".join(f"v(xadc.xpair{ota}.xcore.sump) v(xadc.xpair{ota}.xcore.sumn)" for ota in (1, 2, 3))]
    # three cycles, so that the common-mode loops and the stages ahead of OTAs 2 and 3 have settled
    lines += linear_control(searches, f"tran 1n 300n 0 {MAX_STEP:g}", "299n").rstrip().splitlines()
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def stressed_devices():
    """Every MOS device of the pair cores, the flash and bias_gen, flattened as ngspice names them, and the nodes they touch."""
    text = "\n".join([netlist_text(deck.environment("SIGNOFF_NETLIST")), netlist_text(deck.ROOT / "spice" / "pair.spice"),
                      netlist_text(deck.ROOT / "spice" / "adc.spice")] + deck.adc_instance())
    devices = mos_devices(text, cells=STRESSED_CELLS)
    return devices, [f"v({node})" for node in touched_nodes(devices)]


def segment_deck(index, codes, stressed):
    supply, digital = deck.environment("SIGNOFF_VDD"), deck.environment("SIGNOFF_VDDD")
    count = SAMPLES // SEGMENTS
    first = index * count - WARMUP
    # the segment starts `first` samples into the sine
    phase = 360.0 * first / SAMPLES
    stop = (WARMUP + count + FLASH_EDGE) * deck.PERIOD + 4e-9
    start, end = WARMUP * deck.PERIOD + 2e-9, (WARMUP + count) * deck.PERIOD + 2e-9
    lines = fixture(f"converter segment {index}", AMPLITUDE, phase, codes)
    lines += [
        ".control",
        "set filetype=binary",
        "save " + " ".join(SAVED) + " i(vsupply_a) i(vsupply_d) i(vref_p) i(vref_n)",
        *deck.save_lines(stressed),
        f"tran 1n {stop:.9g} 0 {MAX_STEP:g}",
        f"meas tran supply_a avg i(vsupply_a) from={start:.9g} to={end:.9g}",
        f"meas tran supply_d avg i(vsupply_d) from={start:.9g} to={end:.9g}",
        f"meas tran reference_p avg i(vref_p) from={start:.9g} to={end:.9g}",
        f"meas tran reference_n avg i(vref_n) from={start:.9g} to={end:.9g}",
        f"let power = -({supply}*supply_a + {digital}*supply_d + {deck.REFP}*reference_p + {deck.REFN}*reference_n)",
        'echo "power_watt $&power"',
        f"write segment{index}.raw",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", stop


def printed(text, name):
    for line in text.splitlines():
        if line.startswith(name):
            return float(line.split()[-1])
    raise MeasurementError(f"ngspice printed no {name}")


def decode(folder, index, stop, vddd, devices):
    """Codes and ideal codes of one segment's samples, and the largest terminal voltage of the stressed devices."""
    folder = folder / f"segment{index}"
    vectors = read_raw(folder / f"segment{index}.raw")
    time = vectors["time"]
    if time[-1] < stop * 0.999:
        raise MeasurementError(f"segment {index} stopped at {time[-1]:.4g} s of {stop:.4g} s")
    stress = max_terminal_voltage(vectors, devices)
    edges = crossings(time, vectors["v(clk)"], vddd / 2, "rise")
    sampling = crossings(time, vectors["v(xadc.p1e)"], vddd / 2, "fall")
    sampling = sampling[sampling > edges[0]]
    count = min(len(edges), len(sampling))
    if np.any(sampling[:count] <= edges[:count]) or np.any(sampling[: count - 1] >= edges[1:count]):
        raise MeasurementError(f"segment {index}: p1e edges do not interleave with the rising clk edges")
    voltage = value_at(time, vectors["v(vinp)"] - vectors["v(vinn)"], sampling[:count])

    edges = edges[edges < time[-1] - HOLD]
    signals = {name: vectors[f"v({name})"] for name in deck.DECISIONS}
    bits, violations = capture(time, signals, edges, vddd / 2, SETUP, HOLD)
    # the latches settle from the operating point at the first edges, which feed no counted code
    violations = [item for item in violations if item[1] > edges[WARMUP] + HOLD]
    if violations:
        for name, edge, moment in violations[:10]:
            print(f"capture violation: segment {index}, {name} moves at {moment * 1e9:.3f} ns, edge at {edge * 1e9:.3f} ns")
        raise MeasurementError(f"{len(violations)} decisions move inside the setup and hold window")

    high = np.column_stack([bits[f"d{stage}h"] for stage in range(1, 7)])
    low = np.column_stack([bits[f"d{stage}l"] for stage in range(1, 7)])
    flash = np.column_stack([bits[name] for name in ("f2", "f1", "f0")])
    pad = np.zeros((2, 6), int)
    codes = replay(np.r_[high, pad], np.r_[low, pad], np.r_[flash, np.zeros((2, 3), int)], folder / f"replay{index}")

    local = np.arange(WARMUP, WARMUP + SAMPLES // SEGMENTS)
    if local[-1] + LATENCY >= len(codes) or local[-1] >= len(voltage):
        raise MeasurementError(f"segment {index} ends before its last code")
    return codes[local + LATENCY], ideal_code(voltage[local], deck.VREF), voltage[local], stress


def main():
    folder = Path(deck.environment("SIGNOFF_DIR"))
    vddd = float(deck.environment("SIGNOFF_VDDD"))

    # only a run that draws mismatch needs the search; the nominal circuit is balanced to about 0.1 mV at mid code
    if os.environ.get("SIGNOFF_SEED"):
        out = deck.run_ngspice(trim_deck(), folder / "trim", "trim")
        codes_found = {ota: int(printed(out, f"trim trim{ota} code")) for ota in (1, 2, 3)}
    else:
        codes_found = {ota: 32 for ota in (1, 2, 3)}

    devices, stressed = stressed_devices()
    decks = [segment_deck(index, codes_found, stressed) for index in range(SEGMENTS)]
    with ThreadPoolExecutor(SEGMENTS) as pool:
        logs = list(pool.map(lambda item: deck.run_ngspice(item[1][0], folder / f"segment{item[0]}", f"segment{item[0]}"),
                             enumerate(decks)))
    power = float(np.mean([printed(text, "power_watt") for text in logs]))

    measured, ideal, voltage, stresses = [], [], [], []
    for index, (_, stop) in enumerate(decks):
        codes, wanted, inputs, stress = decode(folder, index, stop, vddd, devices)
        measured.append(codes)
        ideal.append(wanted)
        voltage.append(inputs)
        stresses.append((index, *stress))
    measured, ideal, voltage = np.concatenate(measured), np.concatenate(ideal), np.concatenate(voltage)
    error = code_error(measured, ideal)

    (folder / "converter.json").write_text(json.dumps({
        "input_v": voltage.tolist(), "codes": measured.tolist(), "ideal": ideal.tolist(),
        "trim_codes": codes_found, "power_w": power}))
    print("note: trim codes " + " ".join(f"ota{ota}={code}" for ota, code in codes_found.items()))
    worst = int(np.argmax(np.abs(measured - ideal)))
    print(f"note: worst code error at sample {worst}: code {measured[worst]}, ideal {ideal[worst]}, input {voltage[worst] * 1e3:.2f} mV")
    index, value, device, pair, moment = max(stresses, key=lambda item: item[1])
    print(f"note: {len(devices)} devices of {', '.join(STRESSED_CELLS)}; worst |V{pair}| on {device} in segment {index} at {moment * 1e9:.2f} ns")
    print(f"code_error_lsb = {error}")
    print(f"power_mw = {power * 1e3:.4f}")
    print(f"max_terminal_v = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, subprocess.SubprocessError) as problem:
        print(f"converter: {problem}")
        sys.exit(1)
