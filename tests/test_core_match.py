import pytest

from measure import core_match
from measure.waves import MeasureError

UNIT = 9.0e-15
BASE = 4.0e-12


def core(**changes):
    """A core whose bits are exact multiples of the unit, matched at code 16."""
    values = {"r_a": 1000.0, "r_b": 1000.0, "c_unit": UNIT, "c_a": BASE + 16 * UNIT, "c_b": BASE + 16 * UNIT}
    for code in core_match.CODES:
        values[f"c_b_code{code}"] = BASE + code * UNIT
    values.update(changes)
    return values


def log_text(values):
    return "".join(f"{name} = {value:.10e}\n" for name, value in values.items())


def test_matched_core_has_no_error():
    figures = core_match.mismatch(core())
    assert figures["mismatch_pct"] == pytest.approx(0, abs=1e-9)
    for weight in core_match.WEIGHTS:
        assert figures[f"step_b{weight}_ff"] == pytest.approx(weight * 9.0, rel=1e-9)
        assert figures[f"step_b{weight}_pct"] == pytest.approx(0, abs=1e-9)


def test_known_error_of_the_time_constants():
    # B's resistor 0.1 % high and its capacitor 0.2 % low give 1.001 * 0.998 - 1
    c_a = BASE + 16 * UNIT
    figures = core_match.mismatch(core(r_b=1001.0, c_b=c_a * 0.998))
    assert figures["mismatch_pct"] == pytest.approx(0.1002, abs=1e-6)
    assert figures["c_b_ff"] == pytest.approx(c_a * 0.998 * 1e15, abs=0.01)


@pytest.mark.parametrize("larger, expected", [("b", 0.05), ("a", 0.0499750125)])
def test_either_side_larger_gives_a_positive_error(larger, expected):
    c_16 = BASE + 16 * UNIT
    values = core(**{f"c_{larger}": c_16 * 1.0005})
    assert core_match.mismatch(values)["mismatch_pct"] == pytest.approx(expected, rel=1e-6)


def test_neighbour_codes_keep_their_sign():
    # one unit less than A at code 15, one more at 17
    figures = core_match.mismatch(core())
    step = 100 * UNIT / (BASE + 16 * UNIT)
    assert figures["ab_code15_pct"] == pytest.approx(-step, rel=1e-9)
    assert figures["ab_code17_pct"] == pytest.approx(step, rel=1e-9)


def test_each_step_against_its_own_weight():
    # bit 4 a tenth high, bit 16 two units short
    values = core(c_b_code4=BASE + 4.4 * UNIT, c_b=BASE + 14 * UNIT)
    figures = core_match.mismatch(values)
    assert figures["step_b4_pct"] == pytest.approx(10, rel=1e-9)
    assert figures["step_b16_pct"] == pytest.approx(-12.5, rel=1e-9)
    assert figures["step_b2_pct"] == pytest.approx(0, abs=1e-9)


def test_a_bit_that_adds_nothing_fails():
    with pytest.raises(MeasureError, match="bit 8"):
        core_match.mismatch(core(c_b_code8=BASE))


def test_negative_capacitance_fails():
    with pytest.raises(MeasureError, match="c_a"):
        core_match.mismatch(core(c_a=-4.15e-12))


def test_log_is_read(tmp_path):
    (tmp_path / "run.log").write_text("Circuit: core\n" + log_text(core(r_a=1002.0)))
    figures = core_match.measure(tmp_path)
    assert figures["r_a_ohm"] == 1002.0
    assert figures["mismatch_pct"] == pytest.approx(0.1996008, rel=1e-6)
    assert figures["step_b1_ff"] == pytest.approx(9.0, rel=1e-6)


def test_missing_log_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        core_match.measure(tmp_path)


@pytest.mark.parametrize("name", ["c_b", "c_b_code17", "c_unit"])
def test_missing_value_fails(tmp_path, name):
    values = core()
    del values[name]
    (tmp_path / "run.log").write_text(log_text(values))
    with pytest.raises(MeasureError, match=f"{name} is printed 0 times"):
        core_match.measure(tmp_path)


def test_garbled_value_fails(tmp_path):
    (tmp_path / "run.log").write_text(log_text(core()).replace("e+03", "e+0x", 1))
    with pytest.raises(MeasureError, match="not a number"):
        core_match.measure(tmp_path)
