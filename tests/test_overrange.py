import numpy as np
import pytest

from measure import overrange
from measure.waves import MeasureError

NETLIST = """
.subckt sample_hold hold top vsh smp ready opened vdd vss
XRQ1 smp ready request_b vdd vss sample_hold_nand2
XMS hold gate top vss sky130_fd_pr__nfet_01v8 w=6 l=0.5
XMCH boost_high gate vdd boost_high sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends sample_hold
"""
TIME = np.linspace(0, 360e-9, 721)


def table():
    """Every cell tracking 0.8 V with its gate boosted by 1.8 V, which stresses nothing."""
    columns = {"time": TIME, "vdd": np.full_like(TIME, 1.8), "vsh": np.full_like(TIME, 0.49),
               "out_a": np.full_like(TIME, 0.8), "out_b": np.full_like(TIME, 0.8)}
    for cell in range(8):
        columns[f"top{cell}"] = np.full_like(TIME, 0.8)
    for cell in overrange.WATCHED:
        columns[f"xh{cell}.gate"] = np.full_like(TIME, 2.6)
        columns[f"xh{cell}.boost_high"] = np.full_like(TIME, 2.6)
    return columns


def spike(columns, name, value, at=100e-9):
    columns[name] = columns[name].copy()
    columns[name][np.argmin(np.abs(TIME - at))] = value


def test_devices_are_read_with_their_nodes_and_polarity():
    ports, transistors = overrange.devices(NETLIST)
    assert ports[:2] == ["hold", "top"]
    assert transistors == [("XMS", "hold", "gate", "top", "vss", "n"), ("XMCH", "boost_high", "gate", "vdd", "boost_high", "p")]


def test_quiet_cell_has_its_boost_as_worst_stress():
    # The sampling switch's gate stands 1.8 V over its channel, and the
    # boost node is the well of XMCH, so no junction is forward.
    ports, transistors = overrange.devices(NETLIST)
    worst, forward = overrange.stress(table(), ports, transistors)
    assert worst == pytest.approx(1.8, abs=1e-9)
    assert forward == pytest.approx(0.0, abs=1e-9)


def test_drain_source_spike_is_found():
    columns = table()
    spike(columns, "top2", -1.6)
    ports, transistors = overrange.devices(NETLIST)
    worst, _ = overrange.stress(columns, ports, transistors)
    assert worst == pytest.approx(2.6 + 1.6, abs=1e-9)


@pytest.mark.parametrize("first, second, worst", [(0.35, 0.1, 0.35), (0.1, 0.35, 0.35)])
def test_forward_bias_takes_the_worst_in_either_order(first, second, worst):
    columns = table()
    spike(columns, "top0", -first, at=50e-9)
    spike(columns, "top3", -second, at=150e-9)
    ports, transistors = overrange.devices(NETLIST)
    assert overrange.stress(columns, ports, transistors)[1] == pytest.approx(worst, abs=1e-9)


def test_pmos_junction_above_its_well_is_forward_bias():
    columns = table()
    columns["vdd"] = columns["vdd"].copy()
    spike(columns, "xh1.boost_high", 1.5)
    ports, transistors = overrange.devices(NETLIST)
    assert overrange.stress(columns, ports, transistors)[1] == pytest.approx(0.3, abs=1e-9)


def test_recovery_is_in_percent_of_full_scale_with_its_sign():
    columns = table()
    columns["top2"] = np.full_like(TIME, 0.8 + 0.0005)
    columns["top5"] = np.full_like(TIME, 0.8 - 0.001)
    figures = overrange.recovery(columns)
    assert figures["recovery_2_pct_fs"] == pytest.approx(0.1, rel=1e-6)
    assert figures["recovery_5_pct_fs"] == pytest.approx(-0.2, rel=1e-6)
    assert figures["recovery_pct_fs"] == pytest.approx(0.2, rel=1e-6)


def test_missing_inner_node_fails():
    columns = table()
    del columns["xh3.gate"]
    ports, transistors = overrange.devices(NETLIST)
    with pytest.raises(MeasureError, match="xh3.gate"):
        overrange.stress(columns, ports, transistors)


def test_netlist_without_the_cell_fails():
    with pytest.raises(MeasureError, match="no sample_hold"):
        overrange.devices(".subckt buffer a b\n.ends buffer\n")


def test_garbled_transistor_line_fails():
    with pytest.raises(MeasureError, match="cannot read"):
        overrange.devices(NETLIST.replace("XMS hold gate top vss sky130_fd_pr__nfet_01v8", "XMS hold gate top"))
