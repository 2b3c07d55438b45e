import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import converter  # noqa: E402
from test_deck import grid_corners  # noqa: E402


def last_point(monkeypatch, corner):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "netlist.spice")
    if corner is None:
        monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_CORNER", corner)
    lines = converter.fixture("grid", 0, 0)
    grid = [line for line in lines if line.startswith(("vgrid", "+ ", "rgrid"))]
    return grid_corners(grid)[-2][0]


@pytest.mark.parametrize("corner, stop", [("tt", 9.75e-9), ("ff_hot", 8.25e-9), ("ss_cold", 12.5e-9), ("ss_hot", 12.5e-9), (None, 12.5e-9)])
def test_grid_window_follows_the_corner(monkeypatch, corner, stop):
    edge = converter.GRID["delay"] + 50e-9
    assert edge + stop - 0.25e-9 < last_point(monkeypatch, corner) <= edge + stop
