"""Figures measured from the lane's ngspice waveforms."""


class MeasureError(ValueError):
    """A measurement that cannot give a trustworthy number."""
