"""Memory coefficient gamma of a shared-amplifier stage pair, in the form of equation (27).

The residue of a stage is fitted by least squares as

    r[n] = c + G v[n] + k D[n] + sum_j b_j p_j[n]

where v is the stage input, D its decision in {-1, 0, +1} and p_j the previous-sample residues of
both stages of the pair. gamma is G times the largest |b_j|, which equals G (Cp/Cf)/A for the
op-amp sharing mechanism of Modeling Memory Errors in Pipelined Analog-to-Digital Converters,
Section 2.3.
"""

import numpy as np

from . import MeasurementError

CONDITION_LIMIT = 1e3


def fit(residue, stage_input, decision, previous):
    """Least-squares fit of one stage's residue; previous maps a name to a previous-sample residue.

    Returns a dict with gain, step, offset, coefficients (by name), gamma, worst (the name of the
    largest coefficient) and condition (of the normalised regressors).
    """
    residue = np.asarray(residue, float)
    columns = {"input": np.asarray(stage_input, float), "decision": np.asarray(decision, float)}
    for name, values in previous.items():
        columns[name] = np.asarray(values, float)
    if not previous:
        raise MeasurementError("no previous-sample residue to fit")
    for name, values in columns.items():
        if values.shape != residue.shape:
            raise MeasurementError(f"{name} has {values.size} samples where the residue has {residue.size}")
    if not np.all(np.isfinite(residue)) or not all(np.all(np.isfinite(v)) for v in columns.values()):
        raise MeasurementError("a record holds a missing or non-finite sample")
    if residue.size < 3 * (len(columns) + 1):
        raise MeasurementError(f"{residue.size} samples are too few for {len(columns) + 1} terms")

    names = list(columns)
    matrix = np.column_stack([columns[name] for name in names])
    spread = matrix.std(axis=0)
    if np.any(spread == 0):
        flat = [name for name, value in zip(names, spread) if value == 0]
        raise MeasurementError(f"regressor without variation: {', '.join(flat)}")
    normalised = (matrix - matrix.mean(axis=0)) / spread
    condition = float(np.linalg.cond(normalised))
    if not np.isfinite(condition) or condition > CONDITION_LIMIT:
        raise MeasurementError(f"ill-conditioned regressors (condition {condition:.3g}): the levels make terms collinear")

    design = np.column_stack([np.ones(residue.size), matrix])
    solution, *_ = np.linalg.lstsq(design, residue, rcond=None)
    coefficients = dict(zip(names, solution[1:]))
    gain = coefficients.pop("input")
    step = coefficients.pop("decision")
    worst = max(coefficients, key=lambda name: abs(coefficients[name]))
    return {
        "gain": float(gain),
        "step": float(step),
        "offset": float(solution[0]),
        "coefficients": {name: float(value) for name, value in coefficients.items()},
        "gamma": float(abs(gain * coefficients[worst])),
        "worst": worst,
        "condition": condition,
    }


def pair_gamma(stage_a, stage_b):
    """gamma of stage A and stage B from per-cycle records.

    Each argument is a dict with arrays 'input', 'decision' and 'residue' over the same cycles.
    Both stages are fitted against both previous-sample residues of the pair, so memory that rst
    leaves on either stage's capacitors is seen.
    """
    for record in (stage_a, stage_b):
        for key in ("input", "decision", "residue"):
            if key not in record:
                raise MeasurementError(f"stage record without {key}")
    a = {key: np.asarray(value, float) for key, value in stage_a.items()}
    b = {key: np.asarray(value, float) for key, value in stage_b.items()}
    previous = {"stage_a_previous": a["residue"][:-1], "stage_b_previous": b["residue"][:-1]}
    first = fit(a["residue"][1:], a["input"][1:], a["decision"][1:], previous)
    second = fit(b["residue"][1:], b["input"][1:], b["decision"][1:], previous)
    return first, second


def synthetic_pair(levels, vref, coefficient_b=0.0, coefficient_a=0.0, gain=2.0, offset=0.0):
    """Residues of an ideal 1.5-bit pair with memory, for known-answer tests.

    Stage A's residue gains coefficient_b times stage B's previous residue (equation (23)) and
    coefficient_a times its own previous residue.
    """
    levels = np.asarray(levels, float)

    def decide(value):
        return np.where(value > vref / 4, 1, np.where(value < -vref / 4, -1, 0))

    count = levels.size
    residue_a, residue_b = np.zeros(count), np.zeros(count)
    decision_a, decision_b = decide(levels), np.zeros(count, int)
    previous_a = previous_b = 0.0
    for n in range(count):
        residue_a[n] = gain * levels[n] - decision_a[n] * vref + offset + coefficient_b * previous_b + coefficient_a * previous_a
        decision_b[n] = decide(residue_a[n])
        residue_b[n] = gain * residue_a[n] - decision_b[n] * vref + offset
        previous_a, previous_b = residue_a[n], residue_b[n]
    return (
        {"input": levels, "decision": decision_a, "residue": residue_a},
        {"input": residue_a, "decision": decision_b, "residue": residue_b},
    )


def level_sequence(levels, repeats, seed):
    """The levels, each repeated, in a seeded random order."""
    sequence = np.repeat(np.asarray(levels, float), repeats)
    np.random.default_rng(seed).shuffle(sequence)
    return sequence
