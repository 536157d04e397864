import pytest

from measure import handover
from measure.waves import MeasureError

SPAN = 400e-9


def log(excess_low=0.0, excess_high=0.0, zero_excess=2e-15, dump=(0.1e-6, 6.5e-6, 65e-6), source=(0.2e-6, 12.5e-6, 125e-6)):
    """An ngspice log as the handover deck prints it; a current out of a source is negative."""
    lines = []
    for name, dump_current, source_current, excess in zip(handover.LEVELS, dump, source, (0.0, excess_low, excess_high)):
        charge = dump_current * SPAN + zero_excess + excess
        lines.append(f"q_dump_{name}          =  {-charge:.9e} from=  2.300000e-07 to=  {2.3e-07 + SPAN:.6e}")
        for half in ("first", "second"):
            lines.append(f"i_dump_{name}_{half}   =  {-dump_current:.9e} from=  2.6e-07 to=  2.8e-07")
            lines.append(f"i_source_{name}_{half} =  {-source_current:.9e} from=  2.6e-07 to=  2.8e-07")
    return "\n".join(lines) + "\n"


def window(level):
    """One integrator's charge in a period at a level, less the zero input's."""
    dump, source = {"low": (6.5e-6, 12.5e-6), "high": (65e-6, 125e-6)}[level]
    return ((source - dump) - (0.2e-6 - 0.1e-6)) * 40e-9


def test_steady_split_has_no_error():
    figures = handover.analyse(log())
    assert figures["error_pct"] == pytest.approx(0, abs=1e-9)


def test_excess_into_vdump_is_lost_charge():
    # 0.1 % of one window's charge at each of ten handovers
    figures = handover.analyse(log(excess_low=10 * 0.001 * window("low")))
    assert figures["error_low_pct"] == pytest.approx(0.1, rel=1e-6)
    assert figures["error_high_pct"] == pytest.approx(0, abs=1e-9)
    assert figures["error_pct"] == pytest.approx(0.1, rel=1e-6)


def test_shortfall_is_negative():
    figures = handover.analyse(log(excess_high=-10 * 0.002 * window("high")))
    assert figures["error_high_pct"] == pytest.approx(-0.2, rel=1e-6)
    assert figures["error_pct"] == pytest.approx(0.2, rel=1e-6)


@pytest.mark.parametrize("low, high, worst", [(0.003, 0.001, 0.3), (0.001, 0.004, 0.4)])
def test_worst_level_is_taken_in_either_order(low, high, worst):
    text = log(excess_low=10 * low * window("low"), excess_high=10 * high * window("high"))
    assert handover.analyse(text)["error_pct"] == pytest.approx(worst, rel=1e-6)


def test_missing_measure_fails():
    text = "\n".join(line for line in log().split("\n") if not line.startswith("i_source_high_second"))
    with pytest.raises(MeasureError, match="i_source_high_second is printed 0 times"):
        handover.analyse(text)


def test_failed_measure_fails():
    text = "\n".join(line if not line.startswith("q_dump_low") else "q_dump_low          =  failed" for line in log().split("\n"))
    with pytest.raises(MeasureError, match="not a number"):
        handover.analyse(text)


def test_charge_without_span_fails():
    text = "\n".join(line.split(" from=")[0] if line.startswith("q_dump_high") else line for line in log().split("\n"))
    with pytest.raises(MeasureError, match="no span"):
        handover.analyse(text)


def test_no_source_charge_fails():
    with pytest.raises(MeasureError, match="drew no charge"):
        handover.analyse(log(source=(0.2e-6, 6.5e-6, 125e-6)))
