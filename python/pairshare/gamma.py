"""Memory coefficient gamma of a shared-amplifier stage pair, in the form of equation (27).

Static error of the transfer must not read as memory, so each stage is fitted with one static
term for each input level of the record and the previous-sample residues of both stages:

    stage A:  r_A[n] = s_A(level n) + sum_j b_j p_j[n]
    stage B:  r_B[n] - (G r_A[n] - d_B[n] Vref) = s_B(level n) + sum_j b_j p_j[n]

The level is that of stage A's input. Stage B is fitted on its error against the ideal transfer
of what it sampled, because within one level its input varies only through stage A's memory and
a free gain term would be collinear with the previous-sample terms. gamma of each stage is G
times its largest previous-sample coefficient. For stage A that holds the coefficient of stage
B's previous residue of equation (23), which equals (Cp/Cf)/A for the op-amp sharing mechanism
of Modeling Memory Errors in Pipelined Analog-to-Digital Converters, Section 2.3, and also
memory left on stage A's own load capacitors.
"""

import numpy as np

from . import MeasurementError

STAGE_GAIN = 2.0
CONDITION_LIMIT = 30.0
LEVEL_TOLERANCE = 5e-3
MINIMUM_PER_LEVEL = 3


def group_levels(values, tolerance=LEVEL_TOLERANCE):
    """Label each sample with its input level: sorted values split wherever a gap exceeds tolerance."""
    values = np.asarray(values, float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasurementError("the input record is empty or holds a non-finite sample")
    order = np.argsort(values, kind="stable")
    labels = np.empty(values.size, int)
    labels[order] = np.concatenate([[0], np.cumsum(np.diff(values[order]) > tolerance)])
    for label in range(labels.max() + 1):
        members = values[labels == label]
        if members.max() - members.min() > 2 * tolerance:
            raise MeasurementError(f"input level near {members.mean() * 1e3:.1f} mV spreads over more than {2 * tolerance * 1e3:.0f} mV")
    return labels


def fit(response, labels, previous, decision=None):
    """Least-squares fit of one stage's response with one static term a level and the previous-sample terms.

    previous maps a name to a previous-sample residue. A decision that changes within a level
    adds one term for the error of the DAC step; otherwise the static terms already hold it.
    Returns gamma (G times the largest |coefficient|), worst (its name), coefficients, static
    (the term of each level, in order of level), step (the DAC term or None), condition (of the
    terms that vary within the levels) and the rms of what the fit leaves.
    """
    response = np.asarray(response, float)
    labels = np.asarray(labels)
    if not previous:
        raise MeasurementError("no previous-sample residue to fit")
    columns = {name: np.asarray(values, float) for name, values in previous.items()}
    for name, values in [("level", labels)] + list(columns.items()):
        if values.shape != response.shape:
            raise MeasurementError(f"{name} has {values.size} samples where the residue has {response.size}")
    if not np.all(np.isfinite(response)) or not all(np.all(np.isfinite(v)) for v in columns.values()):
        raise MeasurementError("a record holds a missing or non-finite sample")

    levels, index, counts = np.unique(labels, return_inverse=True, return_counts=True)
    if np.any(counts < MINIMUM_PER_LEVEL):
        short = ", ".join(str(level) for level in levels[counts < MINIMUM_PER_LEVEL])
        raise MeasurementError(f"fewer than {MINIMUM_PER_LEVEL} samples at level {short}")
    if decision is not None:
        decision = np.asarray(decision, float)
        if decision.shape != response.shape or not np.all(np.isfinite(decision)):
            raise MeasurementError("the decisions do not match the residues")
        if any(np.ptp(decision[index == level]) > 0 for level in range(levels.size)):
            columns["decision"] = decision
    if response.size < levels.size + len(columns) + 2:
        raise MeasurementError(f"{response.size} samples are too few for {levels.size + len(columns)} terms")

    # the static terms take every level mean, so conditioning is judged on what varies within a level
    matrix = np.column_stack([columns[name] for name in columns])
    means = np.array([matrix[index == level].mean(axis=0) for level in range(levels.size)])
    within = matrix - means[index]
    spread = np.sqrt((within ** 2).mean(axis=0))
    scale = np.sqrt((matrix ** 2).mean(axis=0))
    if np.any(spread <= 1e-9 * np.maximum(scale, 1e-12)):
        flat = [name for name, value, size in zip(columns, spread, scale) if value <= 1e-9 * max(size, 1e-12)]
        raise MeasurementError(f"no variation within the levels: {', '.join(flat)}")
    condition = float(np.linalg.cond(within / spread))
    if not np.isfinite(condition) or condition > CONDITION_LIMIT:
        raise MeasurementError(f"ill-conditioned regressors (condition {condition:.3g}): the levels make terms collinear")

    indicators = (index[:, None] == np.arange(levels.size)[None, :]).astype(float)
    design = np.column_stack([indicators, matrix])
    solution, *_ = np.linalg.lstsq(design, response, rcond=None)
    coefficients = dict(zip(columns, solution[levels.size:]))
    step = coefficients.pop("decision", None)
    left = response - design @ solution
    worst = max(coefficients, key=lambda name: abs(coefficients[name]))
    return {
        "gamma": float(STAGE_GAIN * abs(coefficients[worst])),
        "worst": worst,
        "coefficients": {name: float(value) for name, value in coefficients.items()},
        "static": [float(value) for value in solution[:levels.size]],
        "step": None if step is None else float(step),
        "condition": condition,
        "rms_left": float(np.sqrt(np.mean(left ** 2))),
    }


def pair_gamma(stage_a, stage_b, vref):
    """gamma of stage A and stage B from per-cycle records.

    stage_a holds arrays 'input', 'decision' and 'residue'; stage_b holds 'decision' and
    'residue' over the same cycles, its input being stage A's residue. The first sample only
    serves as the previous sample of the second.
    """
    return segments_gamma([(stage_a, stage_b)], vref)


def segments_gamma(segments, vref):
    """gamma of both stages from records simulated in separate runs, fitted together.

    Each segment is a (stage_a, stage_b) pair of records as pair_gamma takes them. A sample is
    paired only with the previous sample of its own segment, so the first sample of every
    segment serves as a previous sample only.
    """
    if not segments:
        raise MeasurementError("no segment to fit")
    parts = {key: [] for key in ("input", "residue_a", "error_b", "decision_a", "decision_b", "previous_a", "previous_b")}
    for stage_a, stage_b in segments:
        for record, keys in ((stage_a, ("input", "decision", "residue")), (stage_b, ("decision", "residue"))):
            for key in keys:
                if key not in record:
                    raise MeasurementError(f"stage record without {key}")
        try:
            a = {key: np.asarray(stage_a[key], float) for key in ("input", "decision", "residue")}
            b = {key: np.asarray(stage_b[key], float) for key in ("decision", "residue")}
        except (TypeError, ValueError) as problem:
            raise MeasurementError(f"a stage record is not numeric: {problem}") from None
        sizes = {value.shape for value in list(a.values()) + list(b.values())}
        if len(sizes) != 1 or a["input"].ndim != 1:
            raise MeasurementError("the stage records differ in length")
        if a["input"].size < 2:
            raise MeasurementError("the record holds fewer than two samples")
        for name, record in (("stage A", a), ("stage B", b)):
            if not np.all(np.isin(record["decision"], (-1, 0, 1))):
                raise MeasurementError(f"{name} holds a decision outside -1, 0, +1")
        error_b = b["residue"] - (STAGE_GAIN * a["residue"] - b["decision"] * vref)
        parts["input"].append(a["input"][1:])
        parts["residue_a"].append(a["residue"][1:])
        parts["error_b"].append(error_b[1:])
        parts["decision_a"].append(a["decision"][1:])
        parts["decision_b"].append(b["decision"][1:])
        parts["previous_a"].append(a["residue"][:-1])
        parts["previous_b"].append(b["residue"][:-1])
    joined = {key: np.concatenate(value) for key, value in parts.items()}
    labels = group_levels(joined["input"])
    previous = {"stage_a_previous": joined["previous_a"], "stage_b_previous": joined["previous_b"]}
    first = fit(joined["residue_a"], labels, previous, joined["decision_a"])
    second = fit(joined["error_b"], labels, previous, joined["decision_b"])
    return first, second


def synthetic_pair(levels, vref, coefficient_b=0.0, coefficient_a=0.0, memory_b=None, bow=0.0,
                   gain=STAGE_GAIN, offset=0.0):
    """Residues of a 1.5-bit pair with memory, for known-answer tests.

    Stage A's residue gains coefficient_b times stage B's previous residue (equation (23)) and
    coefficient_a times its own. memory_b maps stage_a_previous or stage_b_previous to a
    coefficient in stage B's residue. bow adds to each stage a static error of that peak (volts)
    that no gain or offset term absorbs.
    """
    levels = np.asarray(levels, float)
    memory_b = memory_b or {}

    def decide(value):
        return np.where(value > vref / 4, 1, np.where(value < -vref / 4, -1, 0))

    def static(value):
        return bow * np.sin(5 * value / vref)

    count = levels.size
    residue_a, residue_b = np.zeros(count), np.zeros(count)
    decision_a, decision_b = decide(levels), np.zeros(count, int)
    previous_a = previous_b = 0.0
    for n in range(count):
        residue_a[n] = (gain * levels[n] - decision_a[n] * vref + offset + static(levels[n])
                        + coefficient_b * previous_b + coefficient_a * previous_a)
        decision_b[n] = decide(residue_a[n])
        residue_b[n] = (gain * residue_a[n] - decision_b[n] * vref + offset + static(residue_a[n])
                        + memory_b.get("stage_a_previous", 0.0) * previous_a
                        + memory_b.get("stage_b_previous", 0.0) * previous_b)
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
