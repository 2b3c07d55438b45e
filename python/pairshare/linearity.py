"""DNL and INL from the code histogram of a slow, uniform ramp."""

import numpy as np

from . import MeasurementError


def ramp_linearity(codes, bits=8):
    """DNL and INL in LSB for every inner code, from a ramp that covers the whole range evenly.

    The end codes only collect overrange, so they are left out.
    """
    codes = np.asarray(codes)
    if codes.size == 0 or not np.issubdtype(codes.dtype, np.integer):
        raise MeasurementError("a non-empty integer code record is needed")
    top = 2 ** bits - 1
    if codes.min() < 0 or codes.max() > top:
        raise MeasurementError("a code lies outside the range")
    counts = np.bincount(codes, minlength=top + 1)[1:top].astype(float)
    if np.any(counts == 0):
        missing = np.nonzero(counts == 0)[0] + 1
        raise MeasurementError(f"missing codes: {missing[:8].tolist()}")
    dnl = counts / counts.mean() - 1
    inl = np.cumsum(dnl)
    inl -= 0.5 * dnl
    return dnl, inl
