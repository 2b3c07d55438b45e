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


def test_window_grid_puts_one_corner_each_spacing_once():
    lines = deck.window_grid(1.66e-6, 1.7e-6, 0.2e-9)
    words = " ".join(line.lstrip("+ ") for line in lines[:-1]).split("pwl(")[1].rstrip(")").split()
    moments = [float(word) for word in words[0::2]]
    assert moments[0] == 0 and moments[1] == pytest.approx(1.66e-6)
    assert moments[-1] == pytest.approx(1.7e-6)
    assert len(moments) == 1 + 201
    assert max(b - a for a, b in zip(moments[1:], moments[2:])) == pytest.approx(0.2e-9)
    assert "r=" not in lines[-2]
    with pytest.raises(MeasurementError):
        deck.window_grid(2e-9, 1e-9, 0.2e-9)


def test_held_level_sets_no_corner():
    held = deck.level_input([0.1, None, -0.1], 75e-9)[0]
    stepped = deck.level_input([0.1, 0.1, -0.1], 75e-9)[0]
    assert "1.75e-07" not in held and "1.75e-07" in stepped
    assert "2.75e-07 0.650000 2.755e-07 0.550000" in held
