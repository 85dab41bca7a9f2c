class MeasurementError(Exception):
    """An input is missing or garbled, or a figure can't be measured."""
