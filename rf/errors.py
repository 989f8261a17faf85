class MeasurementError(Exception):
    """A bench output that cannot be measured: missing, malformed or out of range."""
