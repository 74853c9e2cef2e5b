import math

from cenra import MeasurementError

SENSES = ("max", "min", "maxabs")


def worst(values, sense):
    """The largest of values (max), the smallest (min) or the largest magnitude (maxabs)."""
    if sense not in SENSES:
        raise MeasurementError(f"sense '{sense}' is not one of {', '.join(SENSES)}")
    values = [float(value) for value in values]
    if not values:
        raise MeasurementError("no values to pick from")
    for value in values:
        if not math.isfinite(value):
            raise MeasurementError(f"value {value} is not finite")

    if sense == "max":
        return max(values)
    if sense == "min":
        return min(values)
    return max(abs(value) for value in values)
