import numpy as np
import pytest

from model import ModelError
from model import blocks
from model.bench import BENCHES, measure_names, parameters_of, proof_prediction
from model.errors import readings
from model.ngspice import measures_from
from model.schedule import DIGITIZER_LEAD, PERIOD, control_lines, proof_schedule
from model.signal import REFERENCE

GAIN_A, GAIN_B = 1.07e11, 1.09e11       # V per C of source charge
PEDESTAL_A, PEDESTAL_B = 0.556, 0.561
QUIESCENT = -0.3e-6                      # A
LOSS = 50e-12                            # s
DELAY = 1.1e-9                           # s
POLE = 0.8e-9                            # s
CONDUCTANCE = 1.66e-3                    # A/V
DRIVE = 0.069


def integrator_values(gain_a=GAIN_A, gain_b=GAIN_B):
    """What the integrator deck prints for a pair with the constants above."""
    middle = 1.5 * DRIVE * CONDUCTANCE          # source current under the middle levels
    constant = 0.7 * DRIVE * CONDUCTANCE
    edge = 1.0 * DRIVE * CONDUCTANCE
    charge_middle = middle * 20e-9
    charge_constant = constant * 40e-9 * (1 - LOSS / 40e-9)
    before = edge * (blocks.EDGE_SOURCE + DELAY - blocks.EDGE_ON)
    ramp = lambda time: PEDESTAL_A - 8e-3 + gain_a * middle * (time - blocks.RAMP_START - POLE)
    return {
        "quiescent_a": QUIESCENT * 40e-9, "quiescent_b": QUIESCENT * 40e-9,
        "pedestal_a_late": PEDESTAL_A, "pedestal_b_late": PEDESTAL_B,
        "charge_middle_a": QUIESCENT * 36e-9 - charge_middle, "charge_middle_b": QUIESCENT * 36e-9 - charge_middle,
        "held_middle_a": PEDESTAL_A + gain_a * charge_middle, "held_middle_b": PEDESTAL_B + gain_b * charge_middle,
        "ramp_base_a": PEDESTAL_A - 8e-3, "ramp_early_a": ramp(blocks.RAMP_EARLY), "ramp_late_a": ramp(blocks.RAMP_LATE),
        "current_constant": QUIESCENT - constant,
        "held_constant_a": PEDESTAL_A + gain_a * charge_constant, "held_constant_b": PEDESTAL_B + gain_b * charge_constant,
        "charge_edge": QUIESCENT * 36e-9 - edge * 20e-9,
        "held_edge_a": PEDESTAL_A + gain_a * before, "held_edge_b": PEDESTAL_B + gain_b * (edge * 20e-9 - before),
        "drive_level": DRIVE,
    }


def read_values(residual=(0, 0, 0, 0, 0, 0)):
    swing = [0, 0.05, 0.125, 0.25, 0.375, 0.5]
    values = {"level_base": 0.556, "droop_early": 0.3, "droop_late": 0.3 + 14.0 * 1100e-9}
    for index, (level, extra) in enumerate(zip(swing, residual)):
        values[f"level{index}"] = level
        values[f"read{index}"] = 0.76 + 0.89 * level + extra
    return values


# INTEGRATOR BLOCK
def test_integrator_block_gives_back_its_constants():
    found = blocks.integrator_parameters(integrator_values())
    assert found.gain_a == pytest.approx(GAIN_A, rel=1e-9)
    assert found.gain_b == pytest.approx(GAIN_B, rel=1e-9)
    assert found.pedestal_b == PEDESTAL_B
    assert found.handover_loss_s == pytest.approx(LOSS, rel=1e-6)
    assert found.steering_delay_s == pytest.approx(DELAY, rel=1e-6)
    assert found.pole_s == pytest.approx(POLE, rel=1e-6)
    assert found.conductance == pytest.approx(CONDUCTANCE, rel=1e-9)


def test_integrator_gains_stay_on_their_sides():
    found = blocks.integrator_parameters(integrator_values(gain_a=GAIN_B, gain_b=GAIN_A))
    assert found.gain_a == pytest.approx(GAIN_B) and found.gain_b == pytest.approx(GAIN_A)


def test_integrator_block_missing_measure_fails():
    values = integrator_values()
    del values["held_edge_b"]
    with pytest.raises(ModelError, match="held_edge_b"):
        blocks.integrator_parameters(values)


def test_integrator_block_nan_fails():
    values = integrator_values()
    values["pedestal_a_late"] = float("nan")
    with pytest.raises(ModelError):
        blocks.integrator_parameters(values)


def test_integrator_output_falling_with_charge_fails():
    values = integrator_values()
    values["held_middle_a"] = PEDESTAL_A - 0.1
    with pytest.raises(ModelError, match="did not rise"):
        blocks.integrator_parameters(values)


# READ BLOCK
def test_read_block_gain_offset_and_residual():
    bow = (0, 1e-4, 2e-4, 2e-4, 1e-4, 0)
    found = blocks.read_parameters(read_values(bow))
    straight = blocks.read_parameters(read_values())
    assert straight.gain == pytest.approx(0.89) and straight.offset == pytest.approx(0.76)
    assert np.allclose(straight.residual, 0, atol=1e-12)
    assert found.residual[3] > 0 > found.residual[0]
    assert found.droop_v_per_s == pytest.approx(14.0)


def test_read_levels_out_of_order_fail():
    values = read_values()
    values["level2"], values["level3"] = values["level3"], values["level2"]
    with pytest.raises(ModelError, match="do not rise"):
        blocks.read_parameters(values)


# NGSPICE OUTPUT
def test_measures_printed_once():
    lines = ["read0               =  1.112016e+00", "drive_peak = 6.9e-02"]
    assert measures_from(lines, ["read0", "drive_peak"]) == {"read0": 1.112016, "drive_peak": 0.069}


@pytest.mark.parametrize("lines", [
    ["read0 = 1.0", "read0 = 1.1"],
    [],
    ["read0 = nan"],
    ["read0 = garbled"],
    ["read0 = 1.0", "meas read1 failed!"],
    ["Error: unknown subckt", "read0 = 1.0"],
])
def test_bad_ngspice_output_fails(lines):
    with pytest.raises(ModelError):
        measures_from(lines, ["read0"])


def test_measure_names_from_cards_and_control_commands():
    body = ".meas tran read0 find v(out) at=1n\nmeas tran drive_peak find v(x) at=5n\n* meas tran gone find v(x) at=1n"
    assert measure_names(body) == ["read0", "drive_peak"]


def test_measure_names_of_garbled_lines_are_none():
    assert measure_names("meas\nmeas tran\nmeastran read0 find v(out) at=1n") == []


# STEP CONTROL
def stretches(lines, fine, coarse):
    """(start, end) in ns of each stretch of a control block between the command fine and the command coarse."""
    found, start, stop = [], None, 0.0
    for line in lines:
        if line.startswith("stop when time >"):
            stop = float(line.split(">")[1].strip().rstrip("n"))
        elif line == fine:
            start = stop
        elif line == coarse and start is not None:
            found.append((start, stop))
            start = None
    return found + ([(start, float("inf"))] if start is not None else [])


def test_proof_run_takes_the_first_window_at_the_fine_step():
    lines = control_lines(proof_schedule())
    assert lines[-1] == ".endc" and lines[-2] == "quit"
    assert stretches(lines, "unset nostepsizelimit", "set nostepsizelimit") == [(85.0, 135.0)]
    assert sum(line.startswith("meas tran read") for line in lines) == 8
    assert "meas tran drive_peak find v(full_pulse) at=5n" in lines


def test_integrator_deck_reads_its_held_levels_at_trtol_1():
    lines = [line.strip() for line in (BENCHES / "model_integrator.sp").read_text().splitlines()]
    fine = stretches(lines, "option trtol=1", "option trtol=7")
    assert fine == [(169.0, 350.0), (409.0, 510.0), (569.0, float("inf"))]
    used = ["pedestal_a_late", "pedestal_b_late", "held_middle_a", "held_middle_b",
            "held_constant_a", "held_constant_b", "held_edge_a", "held_edge_b"]
    held = {}
    for line in lines:
        words = line.split()
        if line.startswith("meas tran") and words[2] in used:
            held[words[2]] = float(words[-1].split("=")[1].rstrip("n"))
    assert sorted(held) == sorted(used)

    # a held value is read 19 ns into the hold of a 40 ns window
    for name, at in held.items():
        assert any(start < at - 59 and at < end for start, end in fine), name


# SCHEDULE
def test_schedule_reads_oldest_first_on_alternate_cells():
    schedule = proof_schedule()
    windows = [read.window for read in schedule.reads]
    assert windows == list(range(8))
    assert [read.cell for read in schedule.reads] == [0, 1] * 4
    for read in schedule.reads:
        assert read.instant == pytest.approx(read.strobe + DIGITIZER_LEAD)
        assert read.sampled == pytest.approx(read.window_start + 1.5 * PERIOD)
        assert read.reset > read.sampled


def test_schedule_keeps_tracking_out_of_the_reads():
    schedule = proof_schedule()
    reads = [(read.reset, read.strobe + PERIOD) for read in schedule.reads]
    tracks = [(read.sampled - PERIOD / 2, read.sampled) for read in schedule.reads]
    for start, end in tracks:
        assert all(end <= reset or start >= done for reset, done in reads)


def test_schedule_pulses_land_in_their_first_windows():
    schedule = proof_schedule()
    for index, pulse in enumerate(schedule.pulses):
        first = schedule.reads[2 * index].window_start - 2 * index * PERIOD
        assert 0 < pulse - first < 5e-9


# PREDICTION
def test_prediction_of_ideal_blocks_is_the_window_charge():
    integrators = blocks.integrator_parameters(integrator_values(gain_a=GAIN_A, gain_b=GAIN_A))
    path = blocks.read_parameters(read_values())
    schedule = proof_schedule()
    parameters = parameters_of(integrators, path, [0.0] * 8)
    parameters.handover_loss_s = 0.0
    predicted, cells = proof_prediction(integrators, parameters, schedule, DRIVE)
    assert list(cells) == [0, 1] * 4

    # window 0 by hand, from the pulse's own integral
    read = schedule.reads[0]
    start = read.window_start + integrators.steering_delay_s - schedule.pulses[0]
    charge = CONDUCTANCE * 0.8 * DRIVE * REFERENCE.F(start, start + PERIOD) / REFERENCE.peak()
    held = PEDESTAL_A + GAIN_A * charge
    expected = 0.76 + 0.89 * (held - 0.556)
    assert predicted[0] == pytest.approx(expected, abs=1e-6)
    assert predicted[0] > predicted[2] > predicted[4]
