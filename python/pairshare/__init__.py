"""Measurements of the FirstPairShare converter: waveforms, codes, gamma, settling, spectrum, linearity, start-up and trim."""


class MeasurementError(ValueError):
    """An input that a measurement can't judge: missing, garbled, ill-conditioned or dead."""
