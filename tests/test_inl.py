import numpy as np
import pytest

from measure import inl
from measure.waves import MeasureError
from tests.subchannel_waves import VDD, Subchannel

STOPS = [20, 50, 80]


def pulses(peaks):
    starts = [10.025e-9 + (stop - 4 - number % 2) * 40e-9 + 3e-9 for number, stop in enumerate(STOPS)]

    def current(time):
        total = np.zeros_like(time)
        for start, peak in zip(starts, peaks):
            x = np.maximum(time - start, 0) * 1e9
            total += peak * (0.82 / 2.6 * (np.exp(-x / 3.6) - np.exp(-x)) + 0.12 / 31 * (np.exp(-x / 32) - np.exp(-x))) / 0.142364
        return total

    return current


def bend(run, side, curve):
    """Replace one integrator's samples by pedestal + gain * charge * (1 + curve * charge / largest)."""
    largest = max(run.window_charge(tracked) for stop, slot, cell, tracked, value in run.reads if cell % 2 == side)
    for stop, slot, cell, tracked, value in run.reads:
        if cell % 2 == side:
            charge = run.window_charge(tracked)
            run.set_read(stop, slot, run.pedestal[side] + run.gain[side] * charge * (1 + curve * charge / largest))


def with_summing_nodes(run):
    run.table["v(vcm)"] = np.full_like(run.time, 0.55)
    run.table["v(xdut.sum_a)"] = np.full_like(run.time, 0.55)
    run.table["v(xdut.sum_b)"] = np.full_like(run.time, 0.55)
    return run


def test_straight_channel_has_no_nonlinearity():
    run = with_summing_nodes(Subchannel(STOPS, pulses([100e-6, 300e-6, 500e-6])))
    figures = inl.analyse(run.table, VDD)
    assert figures["inl_pct_fs"] < 1e-4


def square_law_inl(charges, curve):
    """Best-line INL in % FS of u + curve u^2, u = charge / largest, from the normal equations written out."""
    u = [charge / max(charges) for charge in charges]
    count, sum_u, sum_u2 = len(u), sum(u), sum(x ** 2 for x in u)
    sum_u3 = sum(x ** 3 for x in u)
    slope = (count * sum_u3 - sum_u * sum_u2) / (count * sum_u2 - sum_u ** 2)
    offset = (sum_u2 - slope * sum_u) / count
    worst = max(abs(x ** 2 - slope * x - offset) for x in u)
    return 100 * curve * worst / (1 + curve * slope)


def test_square_law_leaves_its_best_line_residual():
    run = with_summing_nodes(Subchannel(STOPS, pulses([100e-6, 300e-6, 500e-6])))
    bend(run, 1, 0.04)
    figures = inl.analyse(run.table, VDD)
    assert figures["inl_a_pct_fs"] < 1e-4
    # B holds ten windows near zero charge, one at a fifth of the largest and the largest
    charges = [run.window_charge(tracked) for stop, slot, cell, tracked, value in run.reads if cell % 2 == 1]
    assert len(charges) == 12
    expected = square_law_inl(charges, 0.04)
    assert expected == pytest.approx(0.5497, abs=1e-4)
    assert figures["inl_b_pct_fs"] == pytest.approx(expected, rel=1e-4)
    assert figures["inl_pct_fs"] == figures["inl_b_pct_fs"]


@pytest.mark.parametrize("worse", [0, 1])
def test_worst_side_is_taken_in_either_order(worse):
    run = with_summing_nodes(Subchannel(STOPS, pulses([100e-6, 300e-6, 500e-6])))
    bend(run, worse, 0.1)
    bend(run, 1 - worse, 0.01)
    figures = inl.analyse(run.table, VDD)
    names = {0: "inl_a_pct_fs", 1: "inl_b_pct_fs"}
    assert figures[names[worse]] > 2 * figures[names[1 - worse]]
    assert figures["inl_pct_fs"] == figures[names[worse]]


def test_summing_node_excursion_counts_only_while_integrating():
    run = with_summing_nodes(Subchannel(STOPS, pulses([100e-6, 300e-6, 500e-6])))
    integrating = run.table["v(xdut.xs.make_a)"] > VDD / 2
    run.table["v(xdut.sum_a)"][integrating] = 0.55 - 0.03
    run.table["v(xdut.sum_b)"][run.table["v(xdut.xs.make_b)"] < VDD / 2] = 0.55 + 0.2
    figures = inl.analyse(run.table, VDD)
    assert figures["sum_excursion_mv"] == pytest.approx(30, abs=1e-6)


def test_summing_node_before_the_sequencer_runs_is_left_out():
    run = with_summing_nodes(Subchannel(STOPS, pulses([100e-6, 300e-6, 500e-6])))
    start = run.table["time"] < 5e-9
    run.table["v(xdut.xs.make_b)"][start] = VDD
    run.table["v(xdut.sum_b)"][start] = 0.55 + 0.2
    assert inl.analyse(run.table, VDD)["sum_excursion_mv"] < 1e-6


def test_one_acquisition_is_too_few_points():
    run = with_summing_nodes(Subchannel(STOPS[:1], pulses([100e-6])))
    with pytest.raises(MeasureError, match="fewer than 8"):
        inl.analyse(run.table, VDD)
