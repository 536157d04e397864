import numpy as np
import pytest

from measure import proof
from measure.readout import COLUMNS
from measure.waves import MeasureError, read_table
from tests.subchannel_waves import CELLS, PERIOD, VDD, Subchannel, zero_level_then_pulse

STOPS = [20, 50]
LEVEL = 200e-6  # source current of the calibration level
SHARE = 0.5  # the level's part of full scale


def ideal(**options):
    return Subchannel(STOPS, zero_level_then_pulse(STOPS, level=LEVEL, **options))


def pulse_reads(run):
    return [(stop, slot, cell, tracked, value) for stop, slot, cell, tracked, value in run.reads if stop == STOPS[1]]


def scale_pulse(run, factor):
    """Scale the pulse acquisition's samples about their pedestals."""
    for stop, slot, cell, tracked, value in pulse_reads(run):
        side = cell % 2
        run.set_read(stop, slot, run.pedestal[side] + factor * (value - run.pedestal[side]))


def test_ideal_channel_sums_to_the_source_charge():
    figures = proof.analyse(ideal().table, VDD, SHARE)
    assert abs(figures["sum_error_signed_pct"]) < 0.01
    assert figures["window_error_pct_fs"] < 0.01
    assert figures["gain_a_v_per_pc"] == pytest.approx(0.05, rel=1e-3)
    assert figures["gain_b_v_per_pc"] == pytest.approx(0.051, rel=1e-3)
    assert figures["pedestal_a_v"] == pytest.approx(0.70, abs=1e-6)
    assert figures["pedestal_b_v"] == pytest.approx(0.72, abs=1e-6)
    assert figures["idd_ma"] == pytest.approx(2.0, rel=1e-6)


def test_full_scale_is_the_level_over_its_share():
    figures = proof.analyse(ideal().table, VDD, SHARE)
    assert figures["full_scale_a_pc"] == pytest.approx(LEVEL * PERIOD / SHARE * 1e12, rel=2e-3)


def test_one_percent_high_reads_as_plus_one():
    run = ideal()
    scale_pulse(run, 1.01)
    figures = proof.analyse(run.table, VDD, SHARE)
    assert figures["sum_error_signed_pct"] == pytest.approx(1.0, abs=0.01)
    assert figures["sum_error_pct"] == pytest.approx(1.0, abs=0.01)


def test_two_percent_low_reads_as_minus_two():
    run = ideal()
    scale_pulse(run, 0.98)
    figures = proof.analyse(run.table, VDD, SHARE)
    assert figures["sum_error_signed_pct"] == pytest.approx(-2.0, abs=0.01)
    assert figures["sum_error_pct"] == pytest.approx(2.0, abs=0.01)


@pytest.mark.parametrize("slot, offset", [(1, 0.004), (6, -0.003)])
def test_one_window_off_shows_in_percent_of_full_scale(slot, offset):
    # Full scale at the output is the gain times the level's charge over its
    # share, so an offset of 0.4 % of it reads as 0.4 % FS.
    run = ideal()
    stop, slot, cell, tracked, value = pulse_reads(run)[slot]
    full_scale = run.gain[cell % 2] * LEVEL * PERIOD / SHARE
    run.set_read(stop, slot, value + offset * full_scale)
    figures = proof.analyse(run.table, VDD, SHARE)
    assert figures[f"window_error_{slot}_pct_fs"] == pytest.approx(100 * offset, rel=0.01)
    assert figures["window_error_pct_fs"] == pytest.approx(100 * abs(offset), rel=0.01)


def test_pedestal_comes_from_the_zero_windows_only():
    run = ideal()
    for stop, slot, cell, tracked, value in run.reads:
        if stop == STOPS[0] and cell % 2 == 0 and run.window_charge(tracked) > 0:
            run.set_read(stop, slot, value + 0.01)
    figures = proof.analyse(run.table, VDD, SHARE)
    assert figures["pedestal_a_v"] == pytest.approx(0.70, abs=1e-6)
    assert figures["gain_a_v_per_pc"] == pytest.approx(0.05 + 0.01 / (LEVEL * PERIOD * 1e12), rel=1e-3)


def test_samples_are_taken_late_in_valid():
    run = ideal()
    figures = proof.analyse(run.table, VDD, SHARE)
    pulse = [value for stop, slot, cell, tracked, value in pulse_reads(run)]
    assert [figures[f"held_{number}"] for number in range(CELLS)] == pytest.approx(pulse, abs=1e-9)


def test_reference_is_the_held_span_only():
    run = ideal()
    figures = proof.analyse(run.table, VDD, SHARE)
    expected = sum(run.window_charge(tracked) for stop, slot, cell, tracked, value in pulse_reads(run))
    assert figures["charge_reference_pc"] == pytest.approx(expected * 1e12, rel=1e-4)


def test_calibration_without_zero_windows_fails():
    run = Subchannel(STOPS, lambda time: zero_level_then_pulse(STOPS, level=LEVEL)(time) + 2e-5)
    with pytest.raises(MeasureError, match="neither at zero input nor at the level"):
        proof.analyse(run.table, VDD, SHARE)


@pytest.mark.parametrize("share", [0, -0.5, 1.5])
def test_share_outside_full_scale_fails(share):
    with pytest.raises(MeasureError, match="of full scale"):
        proof.analyse(ideal().table, VDD, share)


def test_sel_toggling_twice_in_a_period_gives_no_value():
    run = ideal()
    time = run.table["time"]
    glitch = (time > run.edges[30] + 5e-9) & (time < run.edges[30] + 6e-9)
    run.table["v(sel)"][glitch] = VDD - run.table["v(sel)"][glitch]
    with pytest.raises(MeasureError, match="sel toggles 3 times"):
        proof.analyse(run.table, VDD, SHARE)


def test_two_read_strobes_at_once_fail():
    run = ideal()
    run.table["v(rd3)"] = np.maximum(run.table["v(rd3)"], run.table["v(rd4)"])
    with pytest.raises(MeasureError, match="read strobes"):
        proof.analyse(run.table, VDD, SHARE)


def test_missing_acquisition_fails():
    run = Subchannel(STOPS[:1], zero_level_then_pulse(STOPS, level=LEVEL))
    with pytest.raises(MeasureError, match="1 acquisitions"):
        proof.analyse(run.table, VDD, SHARE)


def write(table, path, garble=None, rows=400):
    names = list(table)
    data = np.column_stack([table[name] for name in names])[:rows]
    text = " ".join(names) + "\n" + "\n".join(" ".join(f"{x:.9e}" for x in row) for row in data) + "\n"
    if garble:
        text = text.replace(*garble, 1)
    path.write_text(text)


def test_missing_column_fails(tmp_path):
    table = dict(ideal().table)
    del table["v(valid)"]
    write(table, tmp_path / "proof.dat")
    with pytest.raises(MeasureError, match="lacks the columns v\\(valid\\)"):
        read_table(tmp_path / "proof.dat", COLUMNS)


def test_garbled_file_fails(tmp_path):
    write(ideal().table, tmp_path / "proof.dat", garble=("e-", "e-x", ))
    with pytest.raises(MeasureError, match="not numbers"):
        read_table(tmp_path / "proof.dat", COLUMNS)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        read_table(tmp_path / "proof.dat", COLUMNS)


@pytest.mark.parametrize("data, log, supply, says", [
    (True, None, "1.8", "run.log is missing"),
    (True, "calibration_share = failed\n", "1.8", "calibration_share reads 'failed'"),
    (False, "calibration_share = 6.00000e-01\n", "1.8", "proof.dat is missing"),
    (True, "calibration_share = 6.00000e-01\n", "", "SIGNOFF_VDD"),
], ids=["no log", "failed share", "no data", "no supply"])
def test_post_fails_on_missing_input(tmp_path, monkeypatch, capsys, data, log, supply, says):
    if data:
        write(ideal().table, tmp_path / "proof.dat")
    if log is not None:
        (tmp_path / "run.log").write_text(log)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", supply)
    assert proof.main([]) == 1
    assert says in capsys.readouterr().err


@pytest.mark.parametrize("offset", [0.3e-6, -0.5e-6])
def test_steady_source_current_is_no_part_of_the_pulse(offset):
    # A summing node off the source's level draws a steady current at zero
    # input. The zero-input calibration takes it into the pedestal, and the
    # reference leaves it out, so the sum still matches.
    run = Subchannel(STOPS, lambda time: zero_level_then_pulse(STOPS, level=LEVEL)(time) + offset)
    figures = proof.analyse(run.table, VDD, SHARE)
    assert figures["quiescent_source_ua"] == pytest.approx(offset * 1e6, rel=1e-3)
    assert abs(figures["sum_error_signed_pct"]) < 0.01
    assert figures["window_error_pct_fs"] < 0.01


def test_steady_current_counted_as_signal_would_show():
    run = Subchannel(STOPS, lambda time: zero_level_then_pulse(STOPS, level=LEVEL)(time) + 0.5e-6)
    figures = proof.analyse(run.table, VDD, SHARE)
    span_charge = 0.5e-6 * 8 * PERIOD
    assert figures["charge_reference_pc"] == pytest.approx(
        sum(run.window_charge(tracked) for stop, slot, cell, tracked, value in pulse_reads(run)) * 1e12 - span_charge * 1e12,
        rel=1e-3)


def run_folder(tmp_path, run, deck=f".param vdd={VDD}\n.param vdd={VDD}\n"):
    write(run.table, tmp_path / "proof.dat", rows=None)
    (tmp_path / "run.log").write_text(f"calibration_share = {SHARE}\n")
    if deck is not None:
        (tmp_path / "run.sp").write_text(f"proof\n{deck}.end\n")
    return tmp_path


def test_table_gives_each_window_and_the_sum(tmp_path, capsys):
    # Window 2 reads 0.4 % FS high, so the pulse sums high by its charge's
    # share of the whole: 0.4 % FS of full scale against the pulse's charge.
    run = ideal()
    stop, slot, cell, tracked, value = pulse_reads(run)[2]
    full_scale = run.gain[cell % 2] * LEVEL * PERIOD / SHARE
    run.set_read(stop, slot, value + 0.004 * full_scale)
    assert proof.main(["--table", str(run_folder(tmp_path, run))]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].split() == ["window", "cell", "integrator", "charge", "%", "FS", "held", "%", "FS", "error", "%", "FS"]
    rows = [line.split() for line in lines[1:9]]
    assert [float(row[5]) for row in rows] == pytest.approx([0, 0, 0.4, 0, 0, 0, 0, 0], abs=0.005)
    assert float(rows[2][4]) - float(rows[2][3]) == pytest.approx(0.4, abs=0.005)
    figures = proof.analyse(run.table, VDD, SHARE)
    assert f"{figures['sum_error_signed_pct']:+.3f} %" in lines[9]
    assert figures["sum_error_signed_pct"] > 0


@pytest.mark.parametrize("deck, says", [
    (None, "run.sp is missing"),
    (".param vdd=high\n", "does not set vdd to one number"),
    (f".param vdd={VDD}\n.param vdd=1.62\n", "does not set vdd to one number"),
], ids=["no deck", "garbled supply", "two supplies"])
def test_table_fails_without_the_deck_supply(tmp_path, capsys, deck, says):
    assert proof.main(["--table", str(run_folder(tmp_path, ideal(), deck))]) == 1
    assert says in capsys.readouterr().err


def test_table_takes_one_folder():
    assert proof.main(["--table"]) == 2
    assert proof.main(["--tables", "a"]) == 2
