import pytest

from measure import read_settle
from measure.waves import MeasureError


def log(full=(1.2000, 1.2010, 1.2012), empty=(0.7500, 0.7500, 0.7500), instants=(39e-9, 200e-9, 390e-9)):
    lines = [f"instant_{name} = {value:.6e}" for name, value in zip(("lead", "settled", "late"), instants)]
    for read, values in (("full", full), ("empty", empty)):
        for name, value in zip(("sampled", "settled", "late"), values):
            lines.append(f"{name}_{read}        =  {value:.9e}")
    return "\n".join(lines) + "\n"


def test_error_is_taken_against_the_settled_line_at_the_instant():
    # The late drift of 0.2 mV over 190 ns, taken back 161 ns, puts the
    # settled value at 1.2010 - 0.16947 mV, so out is 0.83053 mV low.
    figures = read_settle.analyse(log())
    assert figures["settle_error_full_mv"] == pytest.approx(-(1.0 - 0.2 * 161 / 190), rel=1e-6)
    assert figures["settle_error_empty_mv"] == pytest.approx(0.0, abs=1e-9)
    assert figures["settle_error_mv"] == pytest.approx(1.0 - 0.2 * 161 / 190, rel=1e-6)


def test_output_above_its_settled_value_is_positive():
    figures = read_settle.analyse(log(full=(1.2003, 1.2000, 1.2000)))
    assert figures["settle_error_full_mv"] == pytest.approx(0.3, rel=1e-6)


@pytest.mark.parametrize("full, empty, worst", [((1.2000, 1.2004, 1.2004), (0.7501, 0.7500, 0.7500), 0.4),
                                                ((1.2001, 1.2000, 1.2000), (0.7500, 0.7503, 0.7503), 0.3)])
def test_worst_read_is_taken_in_either_order(full, empty, worst):
    assert read_settle.analyse(log(full=full, empty=empty))["settle_error_mv"] == pytest.approx(worst, rel=1e-6)


def test_instants_out_of_order_fail():
    with pytest.raises(MeasureError, match="do not rise"):
        read_settle.analyse(log(instants=(200e-9, 39e-9, 390e-9)))


def test_failed_measure_fails():
    text = log().replace("late_empty        =  7.500000000e-01", "late_empty        =  failed")
    with pytest.raises(MeasureError, match="late_empty reads 'failed'"):
        read_settle.analyse(text)


def test_missing_read_fails():
    text = "\n".join(line for line in log().split("\n") if not line.startswith("sampled_full"))
    with pytest.raises(MeasureError, match="sampled_full is printed 0 times"):
        read_settle.analyse(text)
