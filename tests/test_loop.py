import subprocess

import numpy as np
import pytest

from measure import loop
from measure.waves import MeasureError

FREQUENCY = np.logspace(5, np.log10(5e9), 188)  # the bench's 40 points a decade

# TWO-STAGE LOOP
# A transconductor into R_first and C_first, a second one into R_second and
# C_second, and the probe closing the loop onto R_load and C_load. The probe
# is a short for the loop, so the load sits beside the second stage's output
# and the loop gain is gm_first R_first gm_second (R_second || R_load) over
# the poles of R_first C_first and (R_second || R_load)(C_second + C_load).
CIRCUIT = {"gm_first": 1e-3, "r_first": 100e3, "c_first": 16e-12,
           "gm_second": 1e-3, "r_second": 20e3, "c_second": 50e-15,
           "r_load": 20e3, "c_load": 30e-15}

DECK = """two-stage loop with a Tian probe
.param gm_second={gm_second}
Gfirst first 0 network 0 {gm_first}
Rfirst first 0 {r_first}
Cfirst first 0 {c_first}
Gsecond 0 out_a first 0 {{gm_second}}
Rsecond out_a 0 {r_second}
Csecond out_a 0 {c_second}
Rload network 0 {r_load}
Cload network 0 {c_load}
Vprobe out_a network dc 0 ac 1
Iprobe 0 out_a dc 0 ac 0
.control
set num_threads=1
save v(out_a) i(vprobe)
set wr_singlescale
set wr_vecnames
{runs}
quit
.endc
.end
"""

RUN = """alterparam gm_second={gm_second}
reset
alter vprobe acmag=1
alter iprobe acmag=0
ac dec 40 1e5 5e9
wrdata loop_{point}_voltage.dat v(out_a) i(vprobe)
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 1e5 5e9
wrdata loop_{point}_current.dat v(out_a) i(vprobe)"""


def poles(circuit):
    """DC loop gain and the two poles in Hz, from the circuit by hand."""
    r_out = 1 / (1 / circuit["r_second"] + 1 / circuit["r_load"])
    gain = circuit["gm_first"] * circuit["r_first"] * circuit["gm_second"] * r_out
    first = 1 / (2 * np.pi * circuit["r_first"] * circuit["c_first"])
    second = 1 / (2 * np.pi * r_out * (circuit["c_second"] + circuit["c_load"]))
    return gain, first, second


def two_pole(gain, first, second, frequency=FREQUENCY):
    return gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))


def closed_form(gain, first, second):
    """Unity-gain frequency and phase margin of a two-pole loop, solving |T| = 1 for f squared."""
    a, b = 1 / (first * second) ** 2, 1 / first ** 2 + 1 / second ** 2
    unity = np.sqrt((-b + np.sqrt(b * b + 4 * a * (gain ** 2 - 1))) / (2 * a))
    return unity, 180 - np.degrees(np.arctan(unity / first) + np.arctan(unity / second))


def probe_runs(circuit):
    """v(out_a) and i(vprobe) of both injections by nodal analysis, with ngspice's sense of i(vprobe)."""
    runs = {}
    for injection, (voltage, current) in (("voltage", (1, 0)), ("current", (0, 1))):
        out, branch = [], []
        for frequency in FREQUENCY:
            s = 2j * np.pi * frequency
            # unknowns v(network), v(first), v(out_a), i(vprobe)
            matrix = np.array([
                [1 / circuit["r_load"] + s * circuit["c_load"], 0, 0, -1],
                [circuit["gm_first"], 1 / circuit["r_first"] + s * circuit["c_first"], 0, 0],
                [0, -circuit["gm_second"], 1 / circuit["r_second"] + s * circuit["c_second"], 1],
                [-1, 0, 1, 0]])
            solution = np.linalg.solve(matrix, [0, 0, current, voltage])
            out.append(solution[2])
            branch.append(solution[3])
        runs[injection] = (FREQUENCY, {"v(out_a)": np.array(out), "i(vprobe)": np.array(branch)})
    return runs


def with_second_stage(gm_second):
    return {**CIRCUIT, "gm_second": gm_second}


# LOOP GAIN
def test_probe_gives_the_loaded_loop_gain():
    runs = probe_runs(CIRCUIT)
    found = loop.tian([runs["voltage"][1][name] for name in loop.PROBE], [runs["current"][1][name] for name in loop.PROBE])
    assert np.allclose(found, two_pole(*poles(CIRCUIT)), rtol=1e-9, atol=0)


# MARGINS
def test_single_pole_has_ninety_degrees():
    unity = np.sqrt(1e3 ** 2 - 1)  # in pole frequencies
    figures = loop.margins(FREQUENCY, 1e3 / (1 + 1j * FREQUENCY / 1e5))
    assert figures["pm_deg"] == pytest.approx(180 - np.degrees(np.arctan(unity)), abs=0.02)
    assert figures["ugf_mhz"] == pytest.approx(unity * 1e5 / 1e6, rel=1e-3)
    assert "gain_margin_db" not in figures


@pytest.mark.parametrize("second", [5e7, 2e8, 1e9])
def test_two_poles_give_the_closed_form_margin(second):
    unity, margin = closed_form(1e3, 1e5, second)
    figures = loop.margins(FREQUENCY, two_pole(1e3, 1e5, second))
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.02)
    assert figures["ugf_mhz"] == pytest.approx(unity / 1e6, rel=1e-3)


def test_three_equal_poles_give_their_gain_margin():
    # Each pole turns 60 degrees at sqrt(3) times its frequency, where the
    # gain has fallen by 2 cubed.
    figures = loop.margins(FREQUENCY, 4 / (1 + 1j * FREQUENCY / 1e7) ** 3)
    assert figures["gain_margin_db"] == pytest.approx(20 * np.log10(8 / 4), abs=0.01)
    unity = np.sqrt(4 ** (2 / 3) - 1)
    assert figures["pm_deg"] == pytest.approx(180 - 3 * np.degrees(np.arctan(unity)), abs=0.05)


def test_loop_that_never_reaches_unity_fails():
    with pytest.raises(MeasureError, match="never falls through 0 dB"):
        loop.margins(FREQUENCY, two_pole(1e9, 1e5, 1e12))


# BOTH POINTS
@pytest.mark.parametrize("worse", loop.POINTS)
def test_worst_point_is_taken_in_either_order(worse):
    # halving the second stage's gm gives the other point 11 degrees more
    stages = {point: 1e-3 if point == worse else 0.5e-3 for point in loop.POINTS}
    figures = loop.analyse({point: probe_runs(with_second_stage(gm)) for point, gm in stages.items()})
    for point, gm in stages.items():
        unity, margin = closed_form(*poles(with_second_stage(gm)))
        assert figures[f"pm_{point}_deg"] == pytest.approx(margin, abs=0.02)
        assert figures[f"ugf_{point}_mhz"] == pytest.approx(unity / 1e6, rel=1e-3)
    assert figures["pm_deg"] == figures[f"pm_{worse}_deg"]


def test_runs_on_other_frequencies_fail():
    runs = {point: probe_runs(CIRCUIT) for point in loop.POINTS}
    frequency, vectors = runs["peak"]["current"]
    runs["peak"]["current"] = (frequency * 1.01, vectors)
    with pytest.raises(MeasureError, match="different frequencies"):
        loop.analyse(runs)


# NGSPICE RUN
def test_ngspice_probe_gives_the_hand_margins(tmp_path):
    stages = {"quiescent": 0.5e-3, "peak": 1e-3}
    runs = "\n".join(RUN.format(point=point, gm_second=gm) for point, gm in stages.items())
    (tmp_path / "loop.sp").write_text(DECK.format(runs=runs, **CIRCUIT))
    subprocess.run(["ngspice", "-b", "loop.sp"], cwd=tmp_path, capture_output=True, check=True, timeout=60)
    figures = loop.analyse(loop.read_all(tmp_path))
    for point, gm in stages.items():
        unity, margin = closed_form(*poles(with_second_stage(gm)))
        assert figures[f"pm_{point}_deg"] == pytest.approx(margin, abs=0.02)
        assert figures[f"ugf_{point}_mhz"] == pytest.approx(unity / 1e6, rel=1e-3)
    assert figures["pm_deg"] == figures["pm_peak_deg"]


# FILES
def test_missing_imaginary_column_fails(tmp_path):
    (tmp_path / "x.dat").write_text("frequency v(out_a) i(vprobe) i(vprobe)\n1e5 1 0.1 0\n1e6 1 0.1 0\n")
    with pytest.raises(MeasureError, match="real and imaginary columns of v\\(out_a\\)"):
        loop.read_complex(tmp_path / "x.dat", loop.PROBE)


def test_garbled_file_fails(tmp_path):
    (tmp_path / "x.dat").write_text("frequency v(out_a) v(out_a) i(vprobe) i(vprobe)\n1e5 1 0 0.1 zero\n1e6 1 0 0.1 0\n")
    with pytest.raises(MeasureError, match="not numbers"):
        loop.read_complex(tmp_path / "x.dat", loop.PROBE)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        loop.read_all(tmp_path)
