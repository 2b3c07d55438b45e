"""ngspice raw files and threshold crossings."""

import numpy as np

from . import MeasurementError


def read_raw(path):
    """Vectors of a real, binary or ascii ngspice raw file with one plot, by lower-case name."""
    data = open(path, "rb").read()
    names, points, binary, body = [], None, None, None
    offset = 0
    while offset < len(data):
        end = data.find(b"\n", offset)
        if end < 0:
            break
        line = data[offset:end].decode("latin-1").rstrip("\r")
        offset = end + 1
        key = line.split(":", 1)[0].strip().lower()
        if key == "flags" and "complex" in line.lower():
            raise MeasurementError(f"{path}: complex plots are not read")
        if key == "no. points":
            points = int(line.split(":", 1)[1])
        elif key == "variables":
            while True:
                end = data.find(b"\n", offset)
                line = data[offset:end].decode("latin-1")
                if not line.startswith(("\t", " ")) or not line.strip():
                    break
                names.append(line.split()[1].lower())
                offset = end + 1
        elif key in ("binary", "values"):
            binary = key == "binary"
            body = data[offset:]
            break
    if body is None or points is None or not names:
        raise MeasurementError(f"{path}: not an ngspice raw file")

    count = len(names)
    if binary:
        values = np.frombuffer(body[: points * count * 8], dtype="<f8")
    else:
        words = body.split()
        values = np.array([float(word) for index, word in enumerate(words) if index % (count + 1)])
    if values.size != points * count:
        raise MeasurementError(f"{path}: {values.size} values where {points * count} were expected")
    table = values.reshape(points, count)
    return {name: table[:, index].copy() for index, name in enumerate(names)}


def crossings(time, signal, level, direction="rise"):
    """Times at which signal crosses level, linearly interpolated; direction is rise, fall or both."""
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    if time.shape != signal.shape or time.size < 2:
        raise MeasurementError("crossings need two equal-length vectors of two or more points")
    above = signal > level
    change = np.nonzero(above[1:] != above[:-1])[0]
    if direction == "rise":
        change = change[above[change + 1]]
    elif direction == "fall":
        change = change[~above[change + 1]]
    elif direction != "both":
        raise MeasurementError(f"unknown direction {direction}")
    t0, t1 = time[change], time[change + 1]
    y0, y1 = signal[change], signal[change + 1]
    return t0 + (level - y0) * (t1 - t0) / (y1 - y0)


def value_at(time, signal, instants):
    """signal interpolated at the given instants, which must lie inside the record."""
    time = np.asarray(time, float)
    instants = np.atleast_1d(np.asarray(instants, float))
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise MeasurementError("an instant lies outside the record")
    return np.interp(instants, time, np.asarray(signal, float))
