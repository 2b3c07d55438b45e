"""Loop gain by Middlebrook's method, written as ngspice control code.

A break holds a voltage source in series (from the return node, which the amplifier drives, to
the forward node, which feeds the loop) and a current source into the return node. Two ac runs,
one with each source active, give T_v = -V_r/V_f and T_i = -I_r/I_f, and

    T = (T_v T_i - 1) / (T_v + T_i + 2).

A differential break has one such pair in each leg, driven in opposite phase.
"""

from . import MeasurementError


def middlebrook_control(name, legs, sweep="dec 40 1k 20g"):
    """ngspice control lines that print NAME_pm (degrees), NAME_ugf (Hz) and NAME_dc (dB).

    legs is a list of (voltage source, current source, forward node, return node, sign), where
    sign is +1 or -1 for the leg's drive phase. The sources must be in the deck with ac 0.
    """
    if not legs:
        raise MeasurementError("a loop break needs one or more legs")
    for leg in legs:
        if len(leg) != 5 or leg[4] not in (1, -1):
            raise MeasurementError(f"leg {leg} is not (vsource, isource, forward, return, +-1)")

    def drive(voltage, current):
        lines = []
        for vsource, isource, _, _, sign in legs:
            lines.append(f"alter @{vsource}[acmag] = {voltage}")
            lines.append(f"alter @{vsource}[acphase] = {0 if sign > 0 else 180}")
            lines.append(f"alter @{isource}[acmag] = {current}")
            lines.append(f"alter @{isource}[acphase] = {0 if sign > 0 else 180}")
        return lines

    def combine(terms):
        return " + ".join(f"({sign})*({term})" for term, sign in terms)

    forward = combine([(f"v({leg[2]})", leg[4]) for leg in legs])
    back = combine([(f"v({leg[3]})", leg[4]) for leg in legs])
    # current through each series source from the return side to the forward side
    through = combine([(f"-i({leg[0]})", leg[4]) for leg in legs])
    injected = len(legs)

    lines = drive(1, 0)
    lines += [f"ac {sweep}", f"let {name}_tv = -({back})/({forward})", f"set {name}_voltage_plot = $curplot"]
    lines += drive(0, 1)
    lines += [
        f"ac {sweep}",
        f"let {name}_if = {through}",
        f"let {name}_ti = ({injected} - {name}_if)/{name}_if",
        f"let {name}_tv = {{${name}_voltage_plot}}.{name}_tv",
        f"let {name}_t = ({name}_tv*{name}_ti - 1)/({name}_tv + {name}_ti + 2)",
        f"let {name}_mag = db({name}_t)",
        f"let {name}_phase = cph({name}_t)*180/pi",
        f"meas ac {name}_ugf when {name}_mag=0 fall=1",
        f"meas ac {name}_phase_at find {name}_phase at={name}_ugf",
        f"let {name}_pm = 180 + {name}_phase_at",
        f"meas ac {name}_dc find {name}_mag at=1e3",
    ]
    lines += drive(0, 0)
    return "\n".join(lines) + "\n"
