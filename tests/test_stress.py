import numpy as np
import pytest

from pairshare import MeasurementError
from pairshare.deck import save_lines
from pairshare.stress import max_terminal_voltage, mos_devices, touched_nodes

NETLIST = """
.subckt leaf a b g vss
xn a g b vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; a comment
xc a vss cap_cmim w=5u l=5u
.ends leaf

.subckt core in out gate vdda vss
xleft in out gate vss leaf
xp out gate
+ mid vdda sg13_lv_pmos w=2u l=0.13u $ continued line
xright mid vss gate vss leaf
.ends core

xtop vin vout vgate vdd 0 core
"""

TIME = np.linspace(0, 10e-9, 101)


def record(**nodes):
    vectors = {"time": TIME}
    for node, value in nodes.items():
        vectors[f"v({node.replace('__', '.')})"] = np.broadcast_to(np.asarray(value, float), TIME.shape).copy()
    return vectors


def test_devices_are_flattened_with_ngspice_names():
    devices = mos_devices(NETLIST)
    assert devices == [
        ("xtop.xleft.xn", "vin", "vgate", "vout"),
        ("xtop.xp", "vout", "vgate", "xtop.mid"),
        ("xtop.xright.xn", "xtop.mid", "vgate", "0"),
    ]


def test_cells_keep_only_the_devices_inside_them():
    assert [name for name, *_ in mos_devices(NETLIST, cells=["leaf"])] == ["xtop.xleft.xn", "xtop.xright.xn"]


def test_a_planted_gate_source_voltage_is_found_and_named():
    vectors = record(vin=0.6, vout=0.6, xtop__mid=0.6, vgate=np.where(TIME > 4e-9, 1.4, 0.6))
    value, device, pair, when = max_terminal_voltage(vectors, mos_devices(NETLIST))
    assert value == pytest.approx(1.4)
    assert (device, pair) == ("xtop.xright.xn", "gs")
    assert when == pytest.approx(4.1e-9)


def test_planted_drain_source_voltage_of_one_device():
    vectors = record(vin=1.4, vout=0.0, vgate=0.7, xtop__mid=0.0)
    value, device, pair, _ = max_terminal_voltage(vectors, mos_devices(NETLIST))
    assert value == pytest.approx(1.4)
    assert (device, pair) == ("xtop.xleft.xn", "ds")


def test_worst_of_unequal_values_in_both_orders():
    devices = [("first", "a", "g", "s"), ("second", "b", "g", "s")]
    low, high = np.full_like(TIME, 0.9), np.full_like(TIME, 1.3)
    ground = np.zeros_like(TIME)
    one = {"time": TIME, "v(a)": low, "v(b)": high, "v(g)": ground, "v(s)": ground}
    two = {"time": TIME, "v(a)": high, "v(b)": low, "v(g)": ground, "v(s)": ground}
    assert max_terminal_voltage(one, devices)[:3] == (pytest.approx(1.3), "second", "gd")
    assert max_terminal_voltage(two, devices)[:3] == (pytest.approx(1.3), "first", "gd")


def test_a_missing_node_fails():
    vectors = record(vin=0.6, vout=0.6, vgate=1.0)
    with pytest.raises(MeasurementError, match="xtop.mid"):
        max_terminal_voltage(vectors, mos_devices(NETLIST))


def test_garbled_records_fail():
    devices = mos_devices(NETLIST)
    broken = record(vin=0.6, vout=0.6, vgate=1.0, xtop__mid=0.6)
    broken["v(vin)"][7] = np.nan
    with pytest.raises(MeasurementError):
        max_terminal_voltage(broken, devices)
    short = record(vin=0.6, vout=0.6, vgate=1.0, xtop__mid=0.6)
    short["v(vout)"] = short["v(vout)"][:-1]
    with pytest.raises(MeasurementError):
        max_terminal_voltage(short, devices)
    with pytest.raises(MeasurementError):
        max_terminal_voltage({"v(vin)": TIME}, devices)
    with pytest.raises(MeasurementError):
        max_terminal_voltage(record(vin=0.6), [("bad", "vin")])


@pytest.mark.parametrize("text", [
    NETLIST.replace(".ends core", ""),
    NETLIST.replace(".subckt leaf a b g vss", ""),
    NETLIST.replace("xleft in out gate vss leaf", "xleft in out gate leaf"),
    NETLIST.replace("xn a g b vss sg13_lv_nmos", "xn a g b sg13_lv_nmos"),
    NETLIST.replace("xleft in out gate vss leaf", "xleft in out gate vss missing_leaf"),
    NETLIST.replace("xtop vin vout vgate vdd 0 core", ""),
    "+ a continuation line first\n" + NETLIST,
])
def test_garbled_netlists_fail(text):
    with pytest.raises(MeasurementError):
        mos_devices(text)


def test_no_device_in_the_named_cell_fails():
    with pytest.raises(MeasurementError):
        mos_devices(NETLIST, cells=["pair_core"])


def test_touched_nodes_leave_out_ground_and_repeats():
    devices = [("x1", "b", "a", "0"), ("x2", "a", "c", "gnd"), ("x3", "c", "b", "a")]
    assert touched_nodes(devices) == ["a", "b", "c"]


def test_save_lines_keep_every_vector_once():
    vectors = [f"v(n{index})" for index in range(19)]
    lines = save_lines(vectors)
    assert len(lines) == 3 and all(line.startswith("save ") for line in lines)
    assert [word for line in lines for word in line.split()[1:]] == vectors
