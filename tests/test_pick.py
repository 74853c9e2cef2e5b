import math

import pytest

from cenra import MeasurementError
from cenra.pick import worst


@pytest.mark.parametrize("values", [[3.5, 5.25], [5.25, 3.5]])
def test_max_in_either_order(values):
    assert worst(values, "max") == 5.25


@pytest.mark.parametrize("values", [[3.5, 5.25], [5.25, 3.5]])
def test_min_in_either_order(values):
    assert worst(values, "min") == 3.5


@pytest.mark.parametrize("values", [[-7.0, 5.0], [5.0, -7.0]])
def test_maxabs_is_the_magnitude(values):
    assert worst(values, "maxabs") == 7.0


@pytest.mark.parametrize("values", [[-2.0, -5.0], [-5.0, -2.0]])
def test_max_of_negatives_keeps_the_sign(values):
    assert worst(values, "max") == -2.0
    assert worst(values, "min") == -5.0


def test_three_values_middle_worst():
    assert worst([1.0, 9.0, 4.0], "max") == 9.0
    assert worst([4.0, 0.5, 9.0], "min") == 0.5
    assert worst([1.0, -9.0, 4.0], "maxabs") == 9.0


def test_no_values_fail():
    with pytest.raises(MeasurementError, match="no values"):
        worst([], "max")


@pytest.mark.parametrize("bad", [math.nan, math.inf])
def test_non_finite_value_fails(bad):
    with pytest.raises(MeasurementError, match="not finite"):
        worst([1.0, bad], "max")


def test_unknown_sense_fails():
    with pytest.raises(MeasurementError, match="sense"):
        worst([1.0, 2.0], "largest")
