import pytest

from measure import core_match
from measure.waves import MeasureError

MATCHED = {"r_a": 1000.0, "r_b": 1000.0, "c_a": 4.15e-12, "c_b": 4.15e-12}


def log_text(values):
    return "".join(f"{name} = {value:.10e}\n" for name, value in values.items())


def test_matched_core_has_no_error():
    assert core_match.mismatch(MATCHED)["mismatch_pct"] == pytest.approx(0, abs=1e-9)


def test_known_error_of_the_time_constants():
    # B's resistor 0.1 % high and its capacitor 0.2 % low give 1.001 * 0.998 - 1
    values = dict(MATCHED, r_b=1001.0, c_b=4.15e-12 * 0.998)
    figures = core_match.mismatch(values)
    assert figures["mismatch_pct"] == pytest.approx(0.1002, abs=1e-6)
    assert figures["c_b_ff"] == pytest.approx(4141.7, abs=0.01)


@pytest.mark.parametrize("larger, expected", [("b", 0.05), ("a", 0.0499750125)])
def test_either_side_larger_gives_a_positive_error(larger, expected):
    values = dict(MATCHED, **{f"c_{larger}": 4.15e-12 * 1.0005})
    assert core_match.mismatch(values)["mismatch_pct"] == pytest.approx(expected, rel=1e-6)


def test_negative_capacitance_fails():
    with pytest.raises(MeasureError, match="c_a"):
        core_match.mismatch(dict(MATCHED, c_a=-4.15e-12))


def test_log_is_read(tmp_path):
    (tmp_path / "run.log").write_text("Circuit: core\n" + log_text(dict(MATCHED, r_a=1002.0)))
    figures = core_match.measure(tmp_path)
    assert figures["r_a_ohm"] == 1002.0
    assert figures["mismatch_pct"] == pytest.approx(0.1996008, rel=1e-6)


def test_missing_log_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        core_match.measure(tmp_path)


def test_missing_value_fails(tmp_path):
    values = dict(MATCHED)
    del values["c_b"]
    (tmp_path / "run.log").write_text(log_text(values))
    with pytest.raises(MeasureError, match="c_b is printed 0 times"):
        core_match.measure(tmp_path)


def test_garbled_value_fails(tmp_path):
    (tmp_path / "run.log").write_text(log_text(MATCHED).replace("4.1500000000e-12", "nan", 1))
    with pytest.raises(MeasureError, match="not a number"):
        core_match.measure(tmp_path)
