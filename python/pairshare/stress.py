"""Largest voltage between two terminals of any MOS device in a transient."""

import re
from pathlib import Path

import numpy as np

from . import MeasurementError

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
GROUND = ("0", "gnd")
PASSIVES = ("cap_cmim", "cap_rfcmim", "rppd", "rsil", "rhigh")
PAIRS = (("gs", "gate", "source"), ("gd", "gate", "drain"), ("ds", "drain", "source"))


def netlist_text(path):
    """Text of a deck or netlist with its .include files inlined, less model libraries (.lib)."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such netlist")
    parts = []
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".include":
            name = words[1].strip("'\"")
            if name.lower().endswith(".lib"):
                continue
            included = Path(name) if Path(name).is_absolute() else path.parent / name
            parts.append(netlist_text(included))
        else:
            parts.append(line)
    return "\n".join(parts)


def logical_lines(text):
    """Netlist lines with comments removed and continuation lines joined, in lower case."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s[;$]|^[;$]", raw, maxsplit=1)[0].rstrip().lower()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasurementError("netlist starts with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def parse(text):
    """Subcircuit definitions (ports, instances) and the top-level instances of a netlist."""
    subcircuits, top, current = {}, [], None
    for line in logical_lines(text):
        words = line.split()
        if words[0] == ".subckt":
            if current is not None:
                raise MeasurementError(f"subcircuit {words[1] if len(words) > 1 else '?'} opens inside {current[0]}")
            if len(words) < 2:
                raise MeasurementError("a .subckt line without a name")
            ports = [word for word in words[2:] if "=" not in word]
            current = (words[1], ports, [])
        elif words[0] == ".ends":
            if current is None:
                raise MeasurementError(".ends without .subckt")
            # ngspice keeps the first of two definitions of one name
            subcircuits.setdefault(current[0], (current[1], current[2]))
            current = None
        elif words[0].startswith("x"):
            nodes = [word for word in words[1:] if "=" not in word]
            if len(nodes) < 2:
                raise MeasurementError(f"instance without nodes and model: {line}")
            instance = (words[0], nodes[:-1], nodes[-1])
            (current[2] if current is not None else top).append(instance)
    if current is not None:
        raise MeasurementError(f"subcircuit {current[0]} has no .ends")
    return subcircuits, top


def mos_devices(text, cells=None):
    """Every MOS device reached from the top-level instances of text, as (name, drain, gate, source).

    Names and nodes are flattened as ngspice names them (xadc.xpair1.xcore.outp). With cells,
    only devices inside an instance of one of those subcircuits are kept.
    """
    subcircuits, top = parse(text)
    if not top:
        raise MeasurementError("the netlist has no top-level instance")
    wanted = None if cells is None else {cell.lower() for cell in cells}
    devices = []

    def walk(instances, prefix, mapping, inside):
        for name, nodes, model in instances:
            full = prefix + name
            flat = [node if node in GROUND else mapping.get(node, prefix + node) for node in nodes]
            if model in MOS_MODELS:
                if len(flat) != 4:
                    raise MeasurementError(f"{full}: a MOS device needs four nodes, not {len(flat)}")
                if inside:
                    devices.append((full, flat[0], flat[1], flat[2]))
                continue
            if model in PASSIVES:
                continue
            if model not in subcircuits:
                # outside the wanted cells an undefined subcircuit is a black box, such as a kit logic cell
                if inside:
                    raise MeasurementError(f"{full}: subcircuit {model} is not defined in the netlist")
                continue
            ports, body = subcircuits[model]
            if len(ports) != len(flat):
                raise MeasurementError(f"{full}: {len(flat)} nodes for the {len(ports)} ports of {model}")
            walk(body, full + ".", dict(zip(ports, flat)), inside or (wanted is not None and model in wanted))

    walk(top, "", {}, wanted is None)
    if not devices:
        raise MeasurementError("no MOS device found" + (f" inside {', '.join(sorted(wanted))}" if wanted else ""))
    return devices


def touched_nodes(devices):
    """Every node other than ground that a terminal of one of the devices touches, sorted."""
    return sorted({node for _, *terminals in devices for node in terminals if node not in GROUND})


def node_voltage(vectors, node, length):
    if node in GROUND:
        return np.zeros(length)
    for key in (f"v({node})", node):
        if key in vectors:
            values = np.asarray(vectors[key], float)
            if values.shape != (length,) or not np.all(np.isfinite(values)):
                raise MeasurementError(f"{node}: missing or garbled samples")
            return values
    raise MeasurementError(f"node {node} is not in the record")


def max_terminal_voltage(vectors, devices):
    """Largest |Vgs|, |Vgd| or |Vds| over every device and time.

    Returns the value, the device, the terminal pair (gs, gd or ds) and the time at which it occurs.
    """
    if "time" not in vectors:
        raise MeasurementError("the record has no time vector")
    time = np.asarray(vectors["time"], float)
    if time.ndim != 1 or time.size < 2 or not np.all(np.diff(time) >= 0):
        raise MeasurementError("the time vector is missing, short or out of order")
    if not devices:
        raise MeasurementError("no device to measure")
    cache, worst = {}, (-1.0, None, None, None)
    for device in devices:
        if len(device) != 4:
            raise MeasurementError(f"a device needs a name and three nodes: {device}")
        name, drain, gate, source = device
        terminals = {}
        for role, node in (("drain", drain), ("gate", gate), ("source", source)):
            if node not in cache:
                cache[node] = node_voltage(vectors, node, time.size)
            terminals[role] = cache[node]
        for pair, first, second in PAIRS:
            across = np.abs(terminals[first] - terminals[second])
            index = int(np.argmax(across))
            if across[index] > worst[0]:
                worst = (float(across[index]), name, pair, float(time[index]))
    return worst
