class MeasurementError(Exception):
    """An input is missing or unusable, so no figure may be printed."""
