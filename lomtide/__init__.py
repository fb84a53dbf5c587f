class MeasurementError(Exception):
    """A result file or simulator log that a figure can't be taken from."""
