class MeasurementError(Exception):
    """A measurement that can't be made from the data it was given."""
