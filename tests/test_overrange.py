import numpy as np
import pytest

from measure import overrange
from measure.waves import MeasureError, print_figures

NETLIST = """
.subckt sample_hold integrator_out top vsh smp ready opened vdd vss
XRQ1 smp ready request_b vdd vss sample_hold_nand2
XMS integrator_out gate top vss sky130_fd_pr__nfet_01v8 w=6 l=0.5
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
    for cell in (*overrange.OVER_RANGE, *overrange.IN_RANGE):
        columns[f"xh{cell}.gate"] = np.full_like(TIME, 2.6)
        columns[f"xh{cell}.boost_high"] = np.full_like(TIME, 2.6)
    return columns


def spike(columns, name, value, at=100e-9):
    columns[name] = columns[name].copy()
    columns[name][np.argmin(np.abs(TIME - at))] = value


def test_devices_are_read_with_their_nodes_and_polarity():
    ports, transistors = overrange.devices(NETLIST)
    assert ports[:2] == ["integrator_out", "top"]
    assert transistors == [("XMS", "integrator_out", "gate", "top", "vss", "n"), ("XMCH", "boost_high", "gate", "vdd", "boost_high", "p")]


def test_quiet_cell_has_its_boost_as_worst_stress():
    # The sampling switch's gate stands 1.8 V over its channel, and the
    # boost node is the well of XMCH, so no junction is forward.
    ports, transistors = overrange.devices(NETLIST)
    worst, forward = overrange.stress(table(), ports, transistors, (0, 1, 2, 3))
    assert worst == pytest.approx(1.8, abs=1e-9)
    assert forward == pytest.approx(0.0, abs=1e-9)


def test_drain_source_spike_is_found():
    columns = table()
    spike(columns, "top2", -1.6)
    ports, transistors = overrange.devices(NETLIST)
    worst, _ = overrange.stress(columns, ports, transistors, (0, 1, 2, 3))
    assert worst == pytest.approx(2.6 + 1.6, abs=1e-9)


@pytest.mark.parametrize("first, second, worst", [(0.35, 0.1, 0.35), (0.1, 0.35, 0.35)])
def test_forward_bias_takes_the_worst_in_either_order(first, second, worst):
    columns = table()
    spike(columns, "top0", -first, at=50e-9)
    spike(columns, "top3", -second, at=150e-9)
    ports, transistors = overrange.devices(NETLIST)
    assert overrange.stress(columns, ports, transistors, (0, 1, 2, 3))[1] == pytest.approx(worst, abs=1e-9)


def test_pmos_junction_above_its_well_is_forward_bias():
    columns = table()
    columns["vdd"] = columns["vdd"].copy()
    spike(columns, "xh1.boost_high", 1.5)
    ports, transistors = overrange.devices(NETLIST)
    assert overrange.stress(columns, ports, transistors, (0, 1, 2, 3))[1] == pytest.approx(0.3, abs=1e-9)


def test_recovery_is_in_percent_of_full_scale_with_its_sign():
    columns = table()
    columns["top2"] = np.full_like(TIME, 0.8 + 0.0005)
    columns["top5"] = np.full_like(TIME, 0.8 - 0.001)
    figures = overrange.recovery(columns)
    assert figures["recovery_2_pct_fs"] == pytest.approx(0.1, rel=1e-6)
    assert figures["recovery_5_pct_fs"] == pytest.approx(-0.2, rel=1e-6)
    assert figures["recovery_pct_fs"] == pytest.approx(0.2, rel=1e-6)


def stress_figures(columns):
    return [value for name, value in overrange.analyse(columns, NETLIST) if name == "stress_v"]


@pytest.mark.parametrize("spiked, in_range, over_range", [("top2", 2.6 + 0.5, 1.8), ("top1", 1.8, 2.6 + 0.5)])
def test_in_range_worst_is_printed_first_and_over_range_second(spiked, in_range, over_range):
    # A top plate 0.5 V below vss puts the boosted gate 3.1 V over the
    # sampling switch's source in that cell alone.
    columns = table()
    spike(columns, spiked, -0.5)
    assert stress_figures(columns) == pytest.approx([in_range, over_range], abs=1e-9)
    figures = dict(overrange.analyse(columns, NETLIST))
    assert figures["stress_in_range_v"] == pytest.approx(in_range, abs=1e-9)
    assert figures["stress_over_range_v"] == pytest.approx(over_range, abs=1e-9)


@pytest.mark.parametrize("first, second", [(0.2, 0.7), (0.7, 0.2)])
def test_each_group_takes_its_worst_cell_in_either_order(first, second):
    columns = table()
    spike(columns, "top2", -first, at=140e-9)
    spike(columns, "top3", -second, at=180e-9)
    spike(columns, "top0", -second, at=60e-9)
    spike(columns, "top1", -first, at=100e-9)
    assert stress_figures(columns) == pytest.approx([2.6 + 0.7, 2.6 + 0.7], abs=1e-9)


def test_repeated_figure_names_are_all_printed(capsys):
    print_figures([("stress_v", 1.5), ("stress_v", 1.75), ("forward_v", 0.25)])
    assert capsys.readouterr().out.splitlines() == ["stress_v = 1.5", "stress_v = 1.75", "forward_v = 0.25"]


def test_figure_that_is_not_finite_fails():
    with pytest.raises(MeasureError, match="stress_v"):
        print_figures([("stress_v", 1.5), ("stress_v", float("nan"))])


def test_missing_over_range_node_fails_the_whole_measurement():
    columns = table()
    del columns["xh1.boost_high"]
    with pytest.raises(MeasureError, match="xh1.boost_high"):
        overrange.analyse(columns, NETLIST)


def test_missing_inner_node_fails():
    columns = table()
    del columns["xh3.gate"]
    ports, transistors = overrange.devices(NETLIST)
    with pytest.raises(MeasureError, match="xh3.gate"):
        overrange.stress(columns, ports, transistors, overrange.IN_RANGE)


def test_netlist_without_the_cell_fails():
    with pytest.raises(MeasureError, match="no sample_hold"):
        overrange.devices(".subckt buffer a b\n.ends buffer\n")


def test_garbled_transistor_line_fails():
    with pytest.raises(MeasureError, match="cannot read"):
        overrange.devices(NETLIST.replace("XMS integrator_out gate top vss sky130_fd_pr__nfet_01v8", "XMS integrator_out gate top"))
