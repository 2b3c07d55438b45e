"""Start-up time of the bias generator."""

import numpy as np

from . import MeasurementError


def start_time(time, supply, supply_final, currents, finals, tolerance=0.1, alive=0.9):
    """Time from the supply reaching 90 % to every current staying within tolerance of its final value.

    Returns the time and a reason, which is empty for a settled record. finals come from an
    operating point at full supply. The time is 0 where the currents settle first. A current that
    ends below alive times its final value (a dead generator), or one still outside the tolerance at
    the last sample, gives the record's length after the 90 % point, a lower bound, with its reason.
    """
    time, supply = np.asarray(time, float), np.asarray(supply, float)
    if time.shape != supply.shape or time.size < 2:
        raise MeasurementError("supply record is missing or of the wrong length")
    if set(currents) != set(finals) or not currents:
        raise MeasurementError("every current needs its final value")
    ready = np.nonzero(supply >= 0.9 * supply_final)[0]
    if ready.size == 0:
        raise MeasurementError("the supply never reaches 90 %")
    supply_time = time[ready[0]]

    settled, reasons = 0.0, []
    for name, values in currents.items():
        values, final = np.asarray(values, float), float(finals[name])
        if values.shape != time.shape or not np.all(np.isfinite(values)):
            raise MeasurementError(f"{name}: missing or garbled samples")
        if final <= 0:
            raise MeasurementError(f"{name}: final value {final} is not positive")
        outside = np.nonzero(np.abs(values - final) > tolerance * final)[0]
        if values[-1] < alive * final:
            reasons.append(f"{name} ends at {values[-1]:.3g}, below {alive:.0%} of {final:.3g}: the generator is dead")
        elif outside.size and outside[-1] == time.size - 1:
            reasons.append(f"{name} has not settled by the end of the record")
        elif outside.size:
            settled = max(settled, time[outside[-1] + 1])
    if reasons:
        return float(time[-1] - supply_time), "; ".join(reasons)
    return float(max(0.0, settled - supply_time)), ""
