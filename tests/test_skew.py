import pytest

from measure import skew
from measure.waves import MeasureError


def log(nominal, skewed):
    return f"held_nominal        =  {nominal:.9e} at=  2.75e-07\nheld_skewed         =  {skewed:.9e} at=  2.75e-07\n"


def test_lost_sample_is_a_share_of_full_scale():
    figures = skew.analyse(log(0.3, 0.2))
    assert figures["skew_error_pct"] == pytest.approx(20, rel=1e-9)
    assert figures["skew_error_signed_pct"] == pytest.approx(-20, rel=1e-9)


def test_gain_counts_as_much_as_a_loss():
    assert skew.analyse(log(0.3, 0.3005))["skew_error_pct"] == pytest.approx(0.1, rel=1e-6)


def test_missing_measure_fails():
    with pytest.raises(MeasureError, match="held_skewed is printed 0 times"):
        skew.analyse("held_nominal        =  3.0e-01\n")


def test_failed_measure_fails():
    with pytest.raises(MeasureError, match="not a number"):
        skew.analyse("held_nominal        =  3.0e-01\nheld_skewed         =  failed\n")
