import re

import pytest

from pairshare import MeasurementError, deck


def grid_corners(lines):
    text = " ".join(line.lstrip("+ ") for line in lines if not line.startswith("rgrid"))
    body = re.search(r"pwl\((.*)\) r=0", text).group(1).split()
    return [(float(body[index]), float(body[index + 1])) for index in range(0, len(body), 2)]


def test_grid_covers_both_edges_of_a_period():
    corners = grid_corners(deck.breakpoint_grid(delay=2e-9, start=0.3e-9, stop=1.3e-9, spacing=0.25e-9))
    moments = [moment for moment, _ in corners]
    assert moments[0] == 0 and moments[-1] == pytest.approx(deck.PERIOD)
    inner = moments[1:-1]
    assert inner[:5] == pytest.approx([2.3e-9, 2.55e-9, 2.8e-9, 3.05e-9, 3.3e-9])
    assert inner[5:] == pytest.approx([52.3e-9, 52.55e-9, 52.8e-9, 53.05e-9, 53.3e-9])
    levels = [level for _, level in corners[1:-1]]
    assert all(first != second for first, second in zip(levels, levels[1:]))


def test_grid_touches_only_its_own_node():
    lines = deck.breakpoint_grid()
    assert lines[0].startswith("vgrid grid 0 ") and lines[-1] == "rgrid grid 0 1meg"


@pytest.mark.parametrize("window", [dict(start=0.0), dict(start=5e-9, stop=4e-9), dict(stop=60e-9), dict(spacing=0.0)])
def test_grid_rejects_a_window_outside_half_a_period(window):
    with pytest.raises(MeasurementError):
        deck.breakpoint_grid(**window)


def test_sine_offset_is_split_with_the_right_sign():
    positive, negative = deck.sine_input("amplitude", 1e5, 0, 0, offset=0.4e-3)[:2]
    assert "sin(0.6002 " in positive and "sin(0.5998 " in negative
