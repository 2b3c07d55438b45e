#!/usr/bin/env python3
"""gamma of stage 1 and stage 2 from the seeded level sequence of benches/gamma_1.sp to gamma_3.sp.

The segments run as parallel processes, each in its own folder, on the same netlist and seed,
so on the same mismatch draw. Each deck replays the levels ahead of its part as its warmup.
"""

import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from pairshare import MeasurementError  # noqa: E402
from pairshare import deck  # noqa: E402
from pairshare.deck import VREF  # noqa: E402
from pairshare.gamma import segments_gamma  # noqa: E402
from pairshare.pairrecord import records  # noqa: E402
from generate import GAMMA_SEGMENTS as SEGMENTS, WARMUP  # noqa: E402

HERE = Path(__file__).resolve().parent
LEVELS = tuple(deck.levels("")[1:])


def command_deck(path):
    """A committed plain deck with the corner's models and cells and absolute includes."""
    lines = path.read_text().splitlines()
    if not all(include in lines for include in LEVELS + (".include benches/pair_front.spice",)):
        raise MeasurementError(f"{path.name} does not include the levels and the pair fixture")
    body = [line for line in lines[1:] if line not in LEVELS]
    body = [f".include {HERE / 'pair_front.spice'}" if line == ".include benches/pair_front.spice" else line for line in body]
    return "\n".join(deck.header(lines[0]) + body) + "\n"


def main():
    folder = Path(deck.environment("SIGNOFF_DIR"))
    vddd = float(deck.environment("SIGNOFF_VDDD"))
    decks = [(segment, command_deck(HERE / f"gamma_{segment}.sp")) for segment in range(1, SEGMENTS + 1)]
    with ThreadPoolExecutor(SEGMENTS) as pool:
        list(pool.map(lambda item: deck.run_ngspice(item[1], folder / f"segment{item[0]}", f"gamma{item[0]}"), decks))

    parts = []
    for segment, _ in decks:
        # the last warmup sample is kept as the previous sample of the segment's first level
        record = records(folder / f"segment{segment}" / "gamma.raw", vddd, WARMUP)
        parts.append((record["stage_a"], record["stage_b"]))
    first, second = segments_gamma(parts, VREF)

    for name, fit in (("stage 1", first), ("stage 2", second)):
        terms = ", ".join(f"{term} {value:.3g}" for term, value in fit["coefficients"].items())
        if fit["step"] is not None:
            terms += f", DAC step {fit['step'] * 1e3:.3f} mV"
        print(f"note: {name} coefficients {terms}; largest term {fit['worst']}; "
              f"condition {fit['condition']:.3g}, rms left {fit['rms_left'] * 1e6:.1f} uV")
    print(f"gamma_abs = {first['gamma']:.4g}")
    print(f"gamma_abs = {second['gamma']:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, KeyError, OSError, subprocess.SubprocessError) as problem:
        print(f"gamma: {problem}")
        sys.exit(1)
