"""Offset-trim search written as ngspice control code, so that it runs inside the same run and sample.

Each search names a parameter that sets one trim code and an expression that rises with that
code and should be brought to zero (an amplifier's input-referred error). All searches share
the same runs.
"""

from . import MeasurementError


def code_parameter_expression(parameter, bit, supply="vdd"):
    """Level of one trim pin for the code held in parameter."""
    return f"{supply}*(floor({parameter}/{2 ** bit}) - 2*floor({parameter}/{2 ** (bit + 1)}))"


def linear_control(searches, run, at, low=24, high=40, bits=6):
    """ngspice control lines that read each expression at two codes and set the code of its zero.

    Two runs serve every search at once, against six for a bit-by-bit search, which matters when
    each run is a whole converter. The codes are echoed as 'trim PARAMETER code N'.
    """
    if not searches:
        raise MeasurementError("no trim search given")
    top = 2 ** bits - 1
    if not 0 <= low < high <= top:
        raise MeasurementError("the two trial codes must lie inside the code range, low below high")
    names = [parameter for parameter, _ in searches]
    if len(set(names)) != len(names):
        raise MeasurementError("a trim parameter is searched twice")

    lines = []
    for code, tag in ((low, "low"), (high, "high")):
        lines += [f"alterparam {name} = {code}" for name in names]
        lines += ["reset", run]
        for name, expression in searches:
            lines.append(f"let error_{name} = {expression}")
            lines.append(f"meas tran {tag}_{name} find error_{name} at={at}")
            # a measure lives in its run's plot, so carry its value in a variable
            lines.append(f'set {tag}_{name} = "$&{tag}_{name}"')
    for name in names:
        lines += [
            f"let low_{name} = $low_{name}",
            f"let slope_{name} = (($high_{name}) - ($low_{name}))/{high - low}",
            f"if slope_{name} <= 0",
            f'  echo "trim {name}: the error does not rise with the code"',
            "  quit 1",
            "end",
            f"let code_{name} = floor({low} - low_{name}/slope_{name} + 0.5)",
            f"if code_{name} < 0",
            f"  let code_{name} = 0",
            "end",
            f"if code_{name} > {top}",
            f"  let code_{name} = {top}",
            "end",
            f"alterparam {name} = $&code_{name}",
        ]
    lines.append("reset")
    lines += [f'echo "trim {name} code $&code_{name}"' for name in names]
    return "\n".join(lines) + "\n"
