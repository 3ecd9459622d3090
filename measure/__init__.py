class MeasureError(ValueError):
    """A simulator output or a measurement that cannot give a trustworthy figure."""
