import pytest

from measure import droop
from measure.waves import MeasureError


def log(changes, held=(0.002, 0.5, 0.61)):
    lines = []
    for cell, change in enumerate(changes):
        level = held[cell % len(held)]
        lines.append(f"opened_at{cell}          =  1.63{cell}e-08")
        lines.append(f"held_v{cell}             =  {level:.9e}")
        lines.append(f"end_v{cell}              =  {level + change:.9e}")
    return "\n".join(lines) + "\n"


def test_change_is_in_millivolts_with_its_sign():
    figures = droop.analyse(log([-0.0001, 0.00005]))
    assert figures["droop_mv0"] == pytest.approx(-0.1, rel=1e-6)
    assert figures["droop_mv1"] == pytest.approx(0.05, rel=1e-6)
    assert figures["droop_mv"] == pytest.approx(0.1, rel=1e-6)


@pytest.mark.parametrize("changes, worst", [([0.0003, -0.0001], 0.3), ([0.0001, -0.0004], 0.4)])
def test_worst_cell_is_taken_in_either_order(changes, worst):
    assert droop.analyse(log(changes))["droop_mv"] == pytest.approx(worst, rel=1e-6)


def test_cell_that_never_opened_fails():
    text = log([0.0001, 0.0001]).replace("opened_at1          =  1.631e-08", "opened_at1          =  failed")
    with pytest.raises(MeasureError, match="opened_at1 reads 'failed'"):
        droop.analyse(text)


def test_missing_end_level_fails():
    text = "\n".join(line for line in log([0.0001, 0.0001]).split("\n") if not line.startswith("end_v0"))
    with pytest.raises(MeasureError, match="end_v0 is printed 0 times"):
        droop.analyse(text)


def test_empty_log_fails():
    with pytest.raises(MeasureError, match="no held level"):
        droop.analyse("ngspice 45\n")
