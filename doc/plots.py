#!/usr/bin/env python3
"""Draws the datasheet's figures from a converter run: python3 doc/plots.py RUN_FOLDER [more folders].

RUN_FOLDER is a converter run folder of signoff (it holds converter.json). The figures go to
doc/figures/ and are committed with this script.
"""

import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

HERE = Path(__file__).resolve().parent


def main(folders):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.2), sharex=True)
    for folder in folders:
        record = json.loads((Path(folder) / "converter.json").read_text())
        label = Path(folder).name
        codes, ideal = np.array(record["codes"]), np.array(record["ideal"])
        top.step(np.arange(codes.size), codes, where="mid", label=f"{label} codes")
        bottom.step(np.arange(codes.size), codes - ideal, where="mid", label=label)
    top.step(np.arange(ideal.size), ideal, where="mid", color="black", linewidth=0.8, label="ideal")
    top.set_ylabel("code")
    top.legend(fontsize=8)
    bottom.set_ylabel("code - ideal (LSB)")
    bottom.set_xlabel("sample")
    bottom.axhline(1, color="grey", linewidth=0.6, linestyle=":")
    bottom.axhline(-1, color="grey", linewidth=0.6, linestyle=":")
    bottom.legend(fontsize=8)
    figure.suptitle("Whole converter on transistors, 128 samples of one sine period (schematic)", fontsize=9)
    figure.tight_layout()
    out = HERE / "figures" / "converter_codes.png"
    out.parent.mkdir(exist_ok=True)
    figure.savefig(out, dpi=90)
    print(out)


if __name__ == "__main__":
    if len(sys.argv) < 2:
        sys.exit("usage: doc/plots.py RUN_FOLDER [RUN_FOLDER ...]")
    main(sys.argv[1:])
