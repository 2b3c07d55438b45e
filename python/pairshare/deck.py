"""Pieces of the converter's ngspice decks, shared by the benches that simulate the whole adc.

Every source reaches the circuit through a real impedance: 50 ohm and 0.5 ns edges for the input
and clock, 10 ohm for refp and refn, 1 ohm for the supplies.
"""

import os
import re
import subprocess
from pathlib import Path

from . import MeasurementError
from .trim import code_parameter_expression

ROOT = Path(__file__).resolve().parents[2]
PERIOD = 100e-9
VREF = 0.4
REFP, REFN, VCM = 0.8, 0.4, 0.6
TRIM_BITS = 6
DECISIONS = [f"d{stage}{side}" for stage in range(1, 7) for side in "hl"] + ["f2", "f1", "f0"]


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasurementError(f"{name} is not set: run this bench through signoff")
    return value


def header(title):
    """For a command bench: title, the corner's models and parameters, the cells, and the levels above them."""
    return [
        title,
        f".include {environment('SIGNOFF_HEADER')}",
        f".include {environment('SIGNOFF_NETLIST')}",
        f".include {ROOT / 'spice' / 'pair.spice'}",
        f".include {ROOT / 'spice' / 'adc.spice'}",
    ]


def levels(title):
    """For a plain deck, to which signoff adds the models, parameters and cells."""
    return [title, ".include spice/pair.spice", ".include spice/adc.spice"]


def save_lines(vectors):
    """ngspice save commands for a long list of vectors, a few to a line."""
    vectors = list(vectors)
    return ["save " + " ".join(vectors[start:start + 8]) for start in range(0, len(vectors), 8)]


def supplies():
    return [
        "vsupply_a vdda_source 0 {vdd}",
        "rsupply_a vdda_source vdda 1",
        "vsupply_d vddd_source 0 {vddd}",
        "rsupply_d vddd_source vddd 1",
        f"vref_p refp_source 0 {REFP}",
        "rref_p refp_source refp 10",
        f"vref_n refn_source 0 {REFN}",
        "rref_n refn_source refn 10",
    ]


def clock(node="clk", delay=0.0):
    return [
        f"vclock {node}_source 0 pulse(0 {{vddd}} {delay:g} 0.5n 0.5n {PERIOD / 2 - 0.5e-9:g} {PERIOD:g})",
        f"rclock {node}_source {node} 50",
    ]


def breakpoint_grid(delay=0.0, start=0.3e-9, stop=9.5e-9, spacing=0.25e-9):
    """A bench-only source whose corners put a time point every spacing over the switching window after each clock edge.

    ngspice otherwise tries steps of 0.1 to 0.6 ns across a comparator or latch transition, where
    the compiled PSP model can return NaN on an overshooting Newton iterate and no smaller step
    recovers. The source drives only its own resistor and touches no node of the circuit.
    """
    if not 0 < start < stop < PERIOD / 2 or spacing <= 0:
        raise MeasurementError("the breakpoint window must lie inside half a period")
    points, value = [(0.0, 0.0)], 0.0
    for edge in (delay, delay + PERIOD / 2):
        moment = edge + start
        while moment <= edge + stop + 1e-15:
            value = 1e-3 - value
            points.append((moment, value))
            moment += spacing
    points.append((PERIOD, 0.0))
    corners = [f"{moment:.6g} {level:g}" for moment, level in points]
    lines = ["vgrid grid 0 pwl(" + " ".join(corners[:8])]
    lines += ["+ " + " ".join(corners[index:index + 8]) for index in range(8, len(corners), 8)]
    lines[-1] += ") r=0"
    return lines + ["rgrid grid 0 1meg"]


def window_grid(start, stop, spacing):
    """A bench-only source with a corner every spacing from start to stop, once, touching no node of the circuit."""
    if not 0 <= start < stop or spacing <= 0:
        raise MeasurementError("the grid window must be a positive interval")
    count = int(round((stop - start) / spacing))
    corners = [f"{start + index * spacing:.9g} {1e-3 * (index % 2):g}" for index in range(count + 1)]
    lines = ["vwindow window 0 pwl(0 0 " + " ".join(corners[:8])]
    lines += ["+ " + " ".join(corners[index:index + 8]) for index in range(8, len(corners), 8)]
    lines[-1] += ")"
    return lines + ["rwindow window 0 1meg"]


def level_input(levels, change_at):
    """Differential input stepping to each level (volts, differential) once a period, through 50 ohm per side.

    A level of None holds the previous one without a corner, so that it sets no breakpoint.
    """
    points_p, points_n = [], []
    previous = 0.0
    for index, level in enumerate(levels):
        if level is None:
            continue
        moment = change_at + index * PERIOD
        points_p += [f"{moment:.9g} {VCM + previous / 2:.6f}", f"{moment + 0.5e-9:.9g} {VCM + level / 2:.6f}"]
        points_n += [f"{moment:.9g} {VCM - previous / 2:.6f}", f"{moment + 0.5e-9:.9g} {VCM - level / 2:.6f}"]
        previous = level
    return [
        "vinput_p vinp_source 0 pwl(0 %.6f %s)" % (VCM, " ".join(points_p)),
        "vinput_n vinn_source 0 pwl(0 %.6f %s)" % (VCM, " ".join(points_n)),
        "rinput_p vinp_source vinp 50",
        "rinput_n vinn_source vinn 50",
    ]


def sine_input(amplitude_parameter, frequency, delay, phase=0.0, offset=0.0):
    """Differential sine about VCM, amplitude per side set by a parameter, through 50 ohm per side; phase in degrees.

    offset is a differential DC offset in volts, split between the two sides.
    """
    return [
        f"vinput_p vinp_source 0 sin({VCM + offset / 2:.7g} {{{amplitude_parameter}}} {frequency:.9g} {delay:.9g} 0 {phase:.6f})",
        f"vinput_n vinn_source 0 sin({VCM - offset / 2:.7g} {{-{amplitude_parameter}}} {frequency:.9g} {delay:.9g} 0 {phase:.6f})",
        "rinput_p vinp_source vinp 50",
        "rinput_n vinn_source vinn 50",
    ]


def trim_sources(ota, parameter, start=32):
    lines = [f".param {parameter} = {start}"]
    for bit in range(TRIM_BITS):
        lines.append(f"vtrim{ota}_{bit} t{ota}_{bit} 0 {{{code_parameter_expression(parameter, bit)}}}")
    return lines


def adc_instance(load="10f"):
    """The adc with every decision loaded as by the correction logic's input register and its wire."""
    trims = " ".join(f"t{ota}_{bit}" for ota in (1, 2, 3) for bit in range(TRIM_BITS - 1, -1, -1))
    lines = [f"xadc vinp vinn clk rst_en refp refn {trims} {' '.join(DECISIONS)} vdda vddd 0 adc"]
    lines += [f"cload_{name} {name} 0 {load}" for name in DECISIONS]
    return lines


FAILURE = re.compile(r"(error|timestep too small|singular matrix|aborted|failed|cannot|could not)", re.IGNORECASE)


def run_ngspice(deck_text, folder, name):
    """Run one deck in batch mode in its own folder; any error line or a non-zero exit fails the measurement."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    bad = [line for line in (done.stdout + done.stderr).splitlines() if FAILURE.search(line) and "warning" not in line.lower()]
    if done.returncode or bad:
        raise MeasurementError(f"ngspice failed on {name}: " + "; ".join(bad[:5] or [f"exit {done.returncode}"]))
    return done.stdout
