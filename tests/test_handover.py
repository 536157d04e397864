import pytest

from measure import handover
from measure.waves import MeasureError


def log(dump_low, dump_high, source_low=-8e-12, source_high=-80e-12, zero=(-1e-13, -2e-13)):
    """An ngspice log as the handover deck prints it; currents into the sources are negative."""
    values = {"q_dump_zero": zero[0], "q_source_zero": zero[1],
              "q_dump_low": dump_low + zero[0], "q_source_low": source_low + zero[1],
              "q_dump_high": dump_high + zero[0], "q_source_high": source_high + zero[1]}
    return "\n".join(f"{name}             =  {value:.6e} from=  2.30e-07 to=  6.30e-07" for name, value in values.items())


def test_ideal_split_has_no_error():
    figures = handover.analyse(log(-4e-12, -40e-12))
    assert figures["error_pct"] == pytest.approx(0, abs=1e-9)


def test_excess_dump_is_lost_charge():
    # 10 periods: one integrator takes 0.4 pC a period at the low level, and
    # 0.004 pC too much reaching vdump over the run is 0.1 % of that per handover
    figures = handover.analyse(log(-4.004e-12, -40e-12))
    assert figures["error_low_pct"] == pytest.approx(0.1, rel=1e-6)
    assert figures["error_pct"] == pytest.approx(0.1, rel=1e-6)


def test_short_dump_is_negative():
    figures = handover.analyse(log(-3.996e-12, -40e-12))
    assert figures["error_low_pct"] == pytest.approx(-0.1, rel=1e-6)
    assert figures["error_pct"] == pytest.approx(0.1, rel=1e-6)


@pytest.mark.parametrize("low, high, worst", [(-4.02e-12, -40.04e-12, 0.5), (-4.004e-12, -40.4e-12, 1.0)])
def test_worst_level_is_taken_in_either_order(low, high, worst):
    assert handover.analyse(log(low, high))["error_pct"] == pytest.approx(worst, rel=1e-6)


def test_missing_measure_fails():
    text = "\n".join(line for line in log(-4e-12, -40e-12).split("\n") if "q_dump_high" not in line)
    with pytest.raises(MeasureError, match="q_dump_high is printed 0 times"):
        handover.analyse(text)


def test_failed_measure_fails():
    text = log(-4e-12, -40e-12).replace("q_source_low             =  -8.200000e-12", "q_source_low             =  failed")
    with pytest.raises(MeasureError, match="not a number"):
        handover.analyse(text)


def test_no_source_charge_fails():
    with pytest.raises(MeasureError, match="drew no charge"):
        handover.analyse(log(-4e-12, -40e-12, source_low=0.0))
