#!/usr/bin/env python3
"""Whole converter on transistors: offset-trim search, then 128 cycles of one period of a sine at
0.95 of full scale, decisions captured at the rising clk edge and corrected in Icarus."""

import json
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from pairshare import MeasurementError  # noqa: E402
from pairshare import deck  # noqa: E402
from pairshare.codes import capture, code_error, ideal_code  # noqa: E402
from pairshare.replay import LATENCY, replay  # noqa: E402
from pairshare.trim import sar_control  # noqa: E402
from pairshare.waveform import crossings, read_raw, value_at  # noqa: E402

SAMPLES = 128
WARMUP = 4
AMPLITUDE = 0.95 * deck.VREF / 2
SETUP, HOLD = 0.3e-9, 0.2e-9
TRIM_RUN, TRIM_AT = "tran 0.2n 300n", "299n"
STEP = "0.2n"


def build():
    frequency = 1 / (SAMPLES * deck.PERIOD)
    cycles = WARMUP + SAMPLES + LATENCY + 2
    stop = cycles * deck.PERIOD
    lines = deck.header("converter: whole adc on transistors")
    lines += deck.supplies() + deck.clock()
    lines += [".param amplitude = 0"]
    lines += deck.sine_input("amplitude", frequency, WARMUP * deck.PERIOD)
    lines += ["vrst_en rst_en 0 {vddd}"]
    for ota in (1, 2, 3):
        lines += deck.trim_sources(ota, f"trim{ota}")
    lines += deck.adc_instance()

    # the trim search reads each OTA's summing-node difference at the end of stage A's amplify phase
    searches = [(f"trim{ota}", f"v(xadc.xpair{ota}.xcore.sump)-v(xadc.xpair{ota}.xcore.sumn)") for ota in (1, 2, 3)]
    saved = ["v(clk)", "v(vinp)", "v(vinn)", "v(xadc.p1e)"] + [f"v({name})" for name in deck.DECISIONS]
    start, end = WARMUP * deck.PERIOD, (WARMUP + SAMPLES) * deck.PERIOD
    lines += [
        ".control",
        "set filetype=binary",
        "save " + " ".join(f"v(xadc.xpair{ota}.xcore.sump) v(xadc.xpair{ota}.xcore.sumn)" for ota in (1, 2, 3)),
        sar_control(searches, TRIM_RUN, TRIM_AT).rstrip(),
        "save " + " ".join(saved) + " i(vsupply_a) i(vsupply_d) i(vref_p) i(vref_n)",
        f"alterparam amplitude = {AMPLITUDE}",
        "reset",
        f"tran {STEP} {stop:.9g}",
        f"meas tran supply_a avg i(vsupply_a) from={start:.9g} to={end:.9g}",
        f"meas tran supply_d avg i(vsupply_d) from={start:.9g} to={end:.9g}",
        f"meas tran reference_p avg i(vref_p) from={start:.9g} to={end:.9g}",
        f"meas tran reference_n avg i(vref_n) from={start:.9g} to={end:.9g}",
        "let power = -(vdd*supply_a + vddd*supply_d + 0.8*reference_p + 0.4*reference_n)",
        'echo "power_watt $&power"',
        "write converter.raw " + " ".join(saved),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", stop


def parameter(text, name):
    for line in text.splitlines():
        if line.startswith(name):
            return float(line.split()[-1])
    raise MeasurementError(f"ngspice printed no {name}")


def main():
    folder = Path(deck.environment("SIGNOFF_DIR"))
    vddd = float(deck.environment("SIGNOFF_VDDD"))
    text, stop = build()
    out = deck.run_ngspice(text, folder, "converter", minutes=int(os.environ.get("CONVERTER_MINUTES", "45")))
    codes_found = {ota: parameter(out, f"trim trim{ota} code") for ota in (1, 2, 3)}

    vectors = read_raw(folder / "converter.raw")
    time = vectors["time"]
    if time[-1] < stop * 0.999:
        raise MeasurementError(f"the run stopped at {time[-1]:.4g} s of {stop:.4g} s")
    edges = crossings(time, vectors["v(clk)"], vddd / 2, "rise")
    sampling = crossings(time, vectors["v(xadc.p1e)"], vddd / 2, "fall")

    # sample n: the stage-1 sampling instant that follows rising edge n
    first = np.searchsorted(sampling, edges[0])
    sampling = sampling[first:]
    count = min(len(sampling), len(edges))
    edges, sampling = edges[:count], sampling[:count]
    if np.any(sampling <= edges) or np.any(sampling[:-1] >= edges[1:]):
        raise MeasurementError("the p1e edges do not interleave with the rising clk edges")
    voltage = value_at(time, vectors["v(vinp)"] - vectors["v(vinn)"], sampling)

    signals = {name: vectors[f"v({name})"] for name in deck.DECISIONS}
    bits, violations = capture(time, signals, edges, vddd / 2, SETUP, HOLD)
    if violations:
        for name, edge, moment in violations[:10]:
            print(f"capture violation: {name} moves at {moment * 1e9:.3f} ns, edge at {edge * 1e9:.3f} ns")
        raise MeasurementError(f"{len(violations)} decisions move inside the {SETUP * 1e9} ns setup / {HOLD * 1e9} ns hold window")

    high = np.column_stack([bits[f"d{stage}h"] for stage in range(1, 7)])
    low = np.column_stack([bits[f"d{stage}l"] for stage in range(1, 7)])
    flash = np.column_stack([bits[name] for name in ("f2", "f1", "f0")])
    codes = replay(high, low, flash, folder / "replay")

    window = np.arange(WARMUP, WARMUP + SAMPLES)
    if window[-1] + LATENCY >= len(codes):
        raise MeasurementError("the record ends before the last code")
    measured = codes[window + LATENCY]
    ideal = ideal_code(voltage[window], deck.VREF)
    error = code_error(measured, ideal)
    power = parameter(out, "power_watt")

    (folder / "converter.json").write_text(json.dumps({
        "input_v": voltage[window].tolist(), "codes": measured.tolist(), "ideal": ideal.tolist(),
        "trim_codes": codes_found, "power_w": power}))
    print("note: trim codes " + " ".join(f"ota{ota}={int(code)}" for ota, code in codes_found.items()))
    worst = int(np.argmax(np.abs(measured - ideal)))
    print(f"note: worst code error at sample {worst}: code {measured[worst]}, ideal {ideal[worst]}, input {voltage[window][worst] * 1e3:.2f} mV")
    print(f"code_error_lsb = {error}")
    print(f"power_mw = {power * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as problem:
        print(f"converter: {problem}")
        sys.exit(1)
