import numpy as np
import pytest

from measure import startup
from measure.waves import MeasureError, read_table


def ramp(length, taus=(20e-9, 20e-9, 20e-9), delay=0.0, final=(20e-6, 20e-6, 20e-6), end=None):
    """A supply ramp and three bias currents that rise exponentially once the ramp ends, after a delay."""
    end = end if end is not None else length + 8e-6
    time = np.linspace(0, end, 200001)
    table = {"time": time, "v(supply_source)": np.minimum(time / length, 1) * 1.8}
    start = length + delay
    for name, tau, level in zip(startup.OUTPUTS, taus, final):
        table[name] = level * (1 - np.exp(-np.maximum(time - start, 0) / tau)) * (time > start)
    return table


def test_exponential_settles_after_log_of_a_hundred_time_constants():
    # within 1 % after ln(100) = 4.6 time constants
    value = startup.settling(ramp(1e-6, taus=(20e-9, 20e-9, 50e-9)))
    assert value == pytest.approx(np.log(100) * 50e-9 * 1e6, rel=1e-3)


def test_delay_after_the_ramp_counts():
    value = startup.settling(ramp(1e-6, delay=1e-6))
    assert value == pytest.approx(1.0 + np.log(100) * 20e-9 * 1e6, rel=1e-3)


def test_settled_before_the_ramp_ends_is_zero():
    table = ramp(1e-6)
    for name in startup.OUTPUTS:
        table[name] = np.full_like(table["time"], 20e-6)
    assert startup.settling(table) == 0


def test_dead_bias_is_never_settled():
    assert startup.settling(ramp(1e-6, final=(20e-6, 1e-9, 20e-6))) == startup.NEVER


@pytest.mark.parametrize("slow", ["1us", "1ms"])
def test_worst_ramp_is_taken_in_either_order(slow):
    tables = {name: ramp(length, taus=(200e-9 if name == slow else 20e-9,) * 3)
              for name, length in (("1us", 1e-6), ("1ms", 1e-3))}
    figures = startup.analyse(tables)
    assert figures["settle_us"] == pytest.approx(np.log(100) * 0.2, rel=5e-3)
    assert figures["settle_us"] == figures[startup.RAMPS[slow]]
    assert figures["bias_a_ua"] == pytest.approx(20, rel=1e-6)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        startup.read_all(tmp_path)


def test_garbled_file_fails(tmp_path):
    for name in startup.RAMPS:
        (tmp_path / f"startup_{name}.dat").write_text("time v(supply_source) i(vsense_a) i(vsense_b) i(vsense_buf)\n0 0 0 0 0\n1e-9 0.1 nan? 0 0\n")
    with pytest.raises(MeasureError, match="not numbers"):
        startup.read_all(tmp_path)
