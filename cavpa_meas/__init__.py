class MeasurementError(Exception):
    """A bench output that cannot be measured."""
