# ============================================================================
# test_sdata.py  worst of several runs
# ============================================================================
import pytest

from indigo_vane.sdata import MeasurementError, worst_of


@pytest.mark.parametrize("runs", [
    ({"err": 1.0, "s21": -2.0}, {"err": 3.0, "s21": -5.0}),
    ({"err": 3.0, "s21": -5.0}, {"err": 1.0, "s21": -2.0}),
])
def test_worst_in_either_order(runs):
    assert worst_of(runs, least=("s21",)) == {"err": 3.0, "s21": -5.0}


def test_mixed_worst_from_both_runs():
    runs = ({"err": 4.0, "s21": -1.0}, {"err": 2.0, "s21": -6.0})
    assert worst_of(runs, least=("s21",)) == {"err": 4.0, "s21": -6.0}


def test_no_runs_fails():
    with pytest.raises(MeasurementError):
        worst_of([])


def test_other_figures_fail():
    with pytest.raises(MeasurementError):
        worst_of(({"err": 1.0}, {"loss": 1.0}))
