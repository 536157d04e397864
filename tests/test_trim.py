import os
import subprocess
import sys
from pathlib import Path

import pytest

from trim.ngspice import body_of, held_from, levels_of
from trim.procedure import Held, TrimError, evaluate, figures, gain_a_spread_pct, search

ROOT = Path(__file__).resolve().parent.parent
LEVELS = (0.1, 0.4)

# B's capacitor array: C_B = C_M + code C_u, C_A = C_M + 16 C_u, C_u = 0.224 % of C_A
UNIT = 0.00224
MAIN = 1 - 16 * UNIT


def error_at(ratio, code):
    """A/B gain error in percent of a pair whose untrimmed gain ratio is ratio."""
    return 100 * (ratio / (MAIN + code * UNIT) - 1)


def best_code(ratio):
    return min(range(32), key=lambda code: abs(error_at(ratio, code)))


class Pair:
    """Integrators with known gains and pedestals, B following the trim code."""

    def __init__(self, ratio, gain=0.8, pedestal_a=0.55, pedestal_b=0.562, shift_a=None):
        self.ratio, self.gain = ratio, gain
        self.pedestal_a, self.pedestal_b = pedestal_a, pedestal_b
        self.shift_a = shift_a or {}
        self.codes = []

    def held(self, code):
        gain_a = self.gain * (1 + self.shift_a.get(code, 0))
        gain_b = self.gain * self.ratio / (MAIN + code * UNIT)
        low, high = LEVELS
        return Held(self.pedestal_a + gain_a * low, self.pedestal_a + gain_a * high,
                    self.pedestal_b + gain_b * low, self.pedestal_b + gain_b * high)

    def simulate(self, code):
        self.codes.append(code)
        return evaluate(code, self.held(code), LEVELS)


def trimmed(ratio, **pair):
    pair = Pair(ratio, **pair)
    return search(pair.simulate), pair.codes


# SEARCH

def test_known_ratio_gives_its_code_and_error():
    trim, codes = trimmed(1.01)
    assert codes == [16, 24, 20, 22, 21]
    assert [point.code for point in trim.simulated] == [16, 24, 20, 22, 21]
    assert trim.kept.code == 20
    assert trim.kept.error_pct == pytest.approx(0.103076, abs=1e-6)
    assert trim.untrimmed.error_pct == pytest.approx(1.0, abs=1e-9)
    assert trim.kept.pedestal_b - trim.kept.pedestal_a == pytest.approx(0.012, abs=1e-9)


def test_figures_are_printed_from_the_kept_code():
    trim, _ = trimmed(1.01)
    assert figures(trim) == {"trim_code": "20", "trimmed_error_pct": "0.10308", "untrimmed_error_pct": "1",
                             "pedestal_difference_mv": "12", "within": "1", "gain_a_spread_pct": "0"}


@pytest.mark.parametrize("ratio", [1.02, 0.98, 1.0073, 0.9931])
def test_unequal_ratios_in_both_orders(ratio):
    trim, _ = trimmed(ratio)
    assert trim.kept.code == best_code(ratio)
    assert (trim.kept.code > 16) == (ratio > 1)
    assert (trim.untrimmed.error_pct > 0) == (ratio > 1)
    assert trim.kept.error_pct == pytest.approx(error_at(ratio, trim.kept.code), abs=1e-9)
    assert figures(trim)["within"] == "1"


def test_b_above_and_below_a_trim_to_opposite_sides():
    above, _ = trimmed(1.015)
    below, _ = trimmed(1 / 1.015)
    assert above.kept.code > 16 > below.kept.code


def test_neighbour_with_the_smaller_error_is_kept():
    # The neighbour, 20, was simulated in the search, so it is not run again.
    trim, codes = trimmed(1.01)
    assert codes[-1] == 21 and codes.count(20) == 1
    assert abs(error_at(1.01, 20)) < abs(error_at(1.01, 21))
    assert trim.kept.code == 20


def test_searched_code_is_kept_when_its_neighbour_is_worse():
    ratio = MAIN + 21.2 * UNIT
    trim, codes = trimmed(ratio)
    assert codes == [16, 24, 20, 22, 21]
    assert trim.kept.code == 21
    assert trim.kept.error_pct == pytest.approx(error_at(ratio, 21), abs=1e-9)


def test_range_ends():
    high, codes = trimmed(1.06)
    assert codes == [16, 24, 28, 30, 31]
    assert high.kept.code == 31
    assert figures(high)["within"] == "0"
    low, codes = trimmed(0.94)
    assert codes == [16, 8, 4, 2, 1, 0]
    assert low.kept.code == 0


@pytest.mark.parametrize("excess, within", [(1.0019, "1"), (1.0021, "0"), (0.9981, "1"), (0.9979, "0")])
def test_within_holds_the_trimmed_error_to_two_tenths_of_a_percent(excess, within):
    end = 31 if excess > 1 else 0
    trim, _ = trimmed((MAIN + end * UNIT) * excess)
    assert trim.kept.code == end
    assert figures(trim)["within"] == within


def test_pedestals_extrapolate_to_zero_input():
    trim, _ = trimmed(0.995, pedestal_a=0.61, pedestal_b=0.6)
    assert trim.kept.pedestal_a == pytest.approx(0.61, abs=1e-12)
    assert trim.kept.pedestal_b == pytest.approx(0.6, abs=1e-12)
    assert figures(trim)["pedestal_difference_mv"] == "-10"


@pytest.mark.parametrize("code", [16, 21])
def test_spread_of_a_is_its_largest_less_its_smallest(code):
    # A's gain 0.02 % high at one of the five searched codes, first or last:
    # 0.8 x 2e-4 over a mean of 0.8 (1 + 2e-4 / 5).
    pair = Pair(1.01, shift_a={code: 2e-4})
    trim = search(pair.simulate)
    assert gain_a_spread_pct(trim) == pytest.approx(0.02 / (1 + 0.4e-4), rel=1e-6)
    assert figures(trim)["gain_a_spread_pct"] == "0.02"


def test_spread_counts_a_low_gain_too():
    trim = search(Pair(1.01, shift_a={24: -1e-4, 22: 3e-4}).simulate)
    assert gain_a_spread_pct(trim) == pytest.approx(0.04 / (1 + 0.4e-4), rel=1e-6)


def test_falling_output_is_refused():
    with pytest.raises(TrimError):
        evaluate(16, Held(0.6, 0.5, 0.6, 0.9), LEVELS)


# NGSPICE OUTPUT

GOOD = ["held_a_low          =  6.3e-01\n", "held_a_high         =  8.7e-01 at=  1.9e-08\n",
        "held_b_low          =  6.4e-01\n", "held_b_high         =  8.8e-01\n"]


def test_measures_are_read():
    assert held_from(["No. of Data Rows : 217\n", *GOOD]) == Held(0.63, 0.87, 0.64, 0.88)


def test_operating_point_by_source_stepping_is_accepted():
    lines = ["Warning: Dynamic gmin stepping failed\n", "Warning: True gmin stepping failed\n", *GOOD]
    assert held_from(lines) == Held(0.63, 0.87, 0.64, 0.88)


@pytest.mark.parametrize("lines", [
    GOOD[:3],
    [*GOOD[:3], "held_b_high         =   failed\n"],
    [*GOOD[:3], "held_b_high         =  8.8e-01.2\n"],
    [*GOOD[:3], "held_b_high         =  nan\n"],
    [*GOOD, GOOD[0]],
    [*GOOD, "Error: measure  held_b_high  find(AT) : out of interval\n"],
    [*GOOD, "run simulation(s) aborted\n"],
    [*GOOD, "doAnalyses: TRAN:  Timestep too small; time = 1.2e-07\n"],
    ["Warning: source stepping failed\n", "Note: Transient op started\n", *GOOD],
], ids=["missing", "failed", "garbled", "nan", "twice", "error", "aborted", "timestep", "transient op"])
def test_bad_measures_fail(lines):
    with pytest.raises(TrimError):
        held_from(lines)


def test_levels_are_read_with_suffixes():
    assert levels_of(".param vdd_unused=1\n.param level_low=0.1\n+ level_high={400m}\n") == pytest.approx((0.1, 0.4))


@pytest.mark.parametrize("text", [".param level_low=0.1\n", ".param level_low=0.1 level_high={2*level_low}\n"])
def test_missing_or_computed_levels_fail(text):
    with pytest.raises(TrimError):
        levels_of(text)


def test_bench_body_is_resolved():
    text = "title\n.include $ROOT/cells/a.spice\n.include $PDK_ROOT/kit.spice\n.tran 1n 1u\n.end\n"
    body = body_of(text, Path("/project"), "/kit")
    assert body.splitlines() == [".include /project/cells/a.spice", ".include /kit/kit.spice", ".tran 1n 1u"]
    with pytest.raises(TrimError):
        body_of(text, Path("/project"), None)
    with pytest.raises(TrimError):
        body_of("title\n.control\nrun\n.endc\n", Path("/project"), "/kit")


# COMMAND

# A stand-in for ngspice that answers each run with the given lines, so the
# command can be driven without a simulator.
FAKE = """import sys
for line in sys.stdin:
    line = line.strip()
    if line == "run":
        if {crash}:
            sys.exit(3)
        sys.stdout.write({answer!r})
    elif line.startswith("echo "):
        print(line[5:])
    elif line == "quit":
        break
    sys.stdout.flush()
"""


def command(tmp_path, bench, path=None):
    (tmp_path / "header.sp").write_text(".param vdd=1.8\n.temp 27\n")
    (tmp_path / "netlist.sp").write_text("* no cells\n")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(tmp_path / "header.sp"),
                       SIGNOFF_NETLIST=str(tmp_path / "netlist.sp"), SIGNOFF_VDD="1.8",
                       SIGNOFF_CORNER="tt", SIGNOFF_SEED="1")
    if path:
        environment["PATH"] = f"{path}{os.pathsep}{environment['PATH']}"
    return subprocess.run([sys.executable, "-m", "trim", str(bench)], cwd=ROOT, env=environment,
                          capture_output=True, text=True, check=False)


def fake_ngspice(tmp_path, answer, crash=False):
    folder = tmp_path / "bin"
    folder.mkdir()
    program = folder / "ngspice"
    program.write_text(f"#!{sys.executable}\n" + FAKE.format(answer=answer, crash=crash))
    program.chmod(0o755)
    return folder


@pytest.mark.parametrize("answer, crash", [
    ("".join(GOOD[:3]), False),
    ("".join(GOOD[:3]) + "held_b_high = ###\n", False),
    ("".join(GOOD[:3]) + "Error: measure  held_b_high  find(AT) : out of interval\n", False),
    ("", True),
], ids=["missing", "garbled", "failed", "crash"])
def test_command_fails_on_bad_simulator_output(tmp_path, answer, crash):
    result = command(tmp_path, ROOT / "tests" / "cases" / "trim_rc.sp", fake_ngspice(tmp_path, answer, crash))
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.startswith("trim: ")


def test_command_fails_without_its_environment(tmp_path):
    result = subprocess.run([sys.executable, "-m", "trim"], cwd=ROOT, capture_output=True, text=True, check=False,
                            env={key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF")})
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr


def test_command_runs_ngspice_on_an_rc_pair(tmp_path):
    result = command(tmp_path, ROOT / "tests" / "cases" / "trim_rc.sp")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["trim_code", "trimmed_error_pct", "untrimmed_error_pct",
                                                         "pedestal_difference_mv", "within", "gain_a_spread_pct"]
    printed = dict(line.split(" = ") for line in lines)
    assert printed["trim_code"] == "20"
    assert float(printed["trimmed_error_pct"]) == pytest.approx(error_at(1.01, 20), abs=2e-3)
    assert float(printed["untrimmed_error_pct"]) == pytest.approx(1.0, abs=2e-3)
    assert float(printed["pedestal_difference_mv"]) == pytest.approx(20, abs=0.1)
    assert printed["within"] == "1"
    assert float(printed["gain_a_spread_pct"]) < 1e-3
    assert "Measurements for Transient Analysis" in (tmp_path / "trim.log").read_text()
