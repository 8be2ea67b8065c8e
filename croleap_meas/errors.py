class MeasurementError(ValueError):
    """Raised when a record cannot give the figure asked for."""
