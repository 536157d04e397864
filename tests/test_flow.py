import itertools
import shutil
from pathlib import Path

import pytest

from measure import flow
from measure.waves import MeasureError


CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


def sta_logs(corner, libraries):
    return case(f"flow_sta_{corner}.log")


def finished_flow(folder):
    """A work folder laid out as the stock flow leaves it, from the cases."""
    reports = folder / "reports" / flow.STAGE
    logs = folder / "logs" / flow.STAGE
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    shutil.copy(CASES / "flow_route_drc.rpt", reports / "5_route_drc.rpt")
    shutil.copy(CASES / "flow_finish.rpt", reports / "6_finish.rpt")
    shutil.copy(CASES / "flow_drc_count.rpt", reports / "6_drc_count.rpt")
    shutil.copy(CASES / "flow_route.log", logs / "5_2_route.log")
    shutil.copy(CASES / "flow_report.log", logs / "6_report.log")
    return folder


# ROUTER
def test_route_violations_count_each_listed_one():
    assert flow.route_violations(case("flow_route_drc.rpt")) == 3


def test_empty_route_report_has_no_violation():
    assert flow.route_violations("") == 0


def test_route_report_with_foreign_line_fails():
    with pytest.raises(MeasureError, match="not part of a violation"):
        flow.route_violations(case("flow_route_drc.rpt") + "Number of violations 7\n")


def test_route_violation_without_box_fails():
    text = "\n".join(line for line in case("flow_route_drc.rpt").split("\n") if "met1" not in line)
    with pytest.raises(MeasureError, match="3 violations but 2 boxes"):
        flow.route_violations(text)


# ANTENNAS
def test_antenna_count_is_the_last_checks_nets():
    assert flow.antenna_violations(case("flow_route.log")) == 1


def test_route_log_without_antenna_check_fails():
    with pytest.raises(MeasureError, match="no antenna check"):
        flow.antenna_violations("[INFO DRT-0199]   Number of violations = 0.\n")


def test_garbled_antenna_count_fails():
    text = case("flow_route.log").replace("Found 1 net", "Found one net")
    with pytest.raises(MeasureError, match="reads 'one'"):
        flow.antenna_violations(text)


# KIT DECK
def test_deck_count_is_read():
    assert flow.deck_violations(case("flow_drc_count.rpt")) == 2


@pytest.mark.parametrize("text", ["", "grep: 6_drc.lyrdb: No such file\n", "-1\n"])
def test_garbled_deck_count_fails(text):
    with pytest.raises(MeasureError, match="not a count"):
        flow.deck_violations(text)


# FINAL REPORT
def test_finish_counts_by_label():
    counts = flow.finish_counts(case("flow_finish.rpt"))
    assert counts == {
        "max slew violation count": 1,
        "max fanout violation count": 0,
        "max cap violation count": 2,
        "setup violation count": 0,
        "hold violation count": 4,
    }


def test_missing_finish_count_fails():
    text = case("flow_finish.rpt").replace("hold violation count 4", "")
    with pytest.raises(MeasureError, match="'hold violation count' 0 times"):
        flow.finish_counts(text)


def test_garbled_finish_count_fails():
    text = case("flow_finish.rpt").replace("max cap violation count 2", "max cap violation count 2.5")
    with pytest.raises(MeasureError, match="reads '2.5'"):
        flow.finish_counts(text)


LIBRARIES = {
    "slow": ["/kit/lib/cells__ss_n40C_1v60.lib"],
    "fast": ["/kit/lib/cells__ff_n40C_1v95.lib"],
    "slow_hot": ["/kit/lib/cells__ss_100C_1v60.lib"],
}


def test_liberty_is_read_for_each_corner():
    assert flow.liberty_by_corner(case("flow_report.log")) == LIBRARIES


@pytest.mark.parametrize("corner", ["fast", "slow_hot"])
def test_missing_corner_liberty_fails(corner):
    text = "\n".join(line for line in case("flow_report.log").split("\n") if f"-corner {corner} " not in line)
    with pytest.raises(MeasureError, match=f"corners {corner}$"):
        flow.liberty_by_corner(text)


def test_hot_corner_with_the_cold_liberty_fails():
    text = case("flow_report.log").replace("cells__ss_100C_1v60.lib", "cells__ss_n40C_1v60.lib")
    with pytest.raises(MeasureError, match="slow_hot corner read .*, not ss_100C_1v60"):
        flow.liberty_by_corner(text)


# SLACK
def test_slacks_of_one_corner():
    assert flow.worst_slacks(case("flow_sta_slow.log")) == {"max": 0.8874, "min": 0.9611}


def test_unconstrained_corner_fails():
    with pytest.raises(MeasureError, match="not a finite slack"):
        flow.worst_slacks("worst slack max INF\nworst slack min 0.2521\n")


def test_missing_hold_slack_fails():
    with pytest.raises(MeasureError, match="'worst slack min' 0 times"):
        flow.worst_slacks("worst slack max 0.8874\n")


def test_garbled_slack_fails():
    with pytest.raises(MeasureError, match="not a slack"):
        flow.worst_slacks("worst slack max 0.88.74\nworst slack min 0.2521\n")


# Each corner in turn holds the worst setup, and another the worst hold.
@pytest.mark.parametrize("slacks", list(itertools.permutations([
    {"max": 0.8412, "min": 0.9307},
    {"max": 1.7064, "min": 0.2521},
    {"max": 0.8874, "min": 0.9611},
])))
def test_worst_corner_is_taken_in_any_order(slacks):
    worst = flow.worst_over_corners(dict(zip(flow.CORNERS, slacks)))
    assert worst == {"setup_slack_ns": 0.8412, "hold_slack_ns": 0.2521}


def test_negative_slack_is_the_worst():
    worst = flow.worst_over_corners({"slow": {"max": -0.3, "min": 0.5}, "fast": {"max": 0.2, "min": -0.04},
                                     "slow_hot": {"max": -0.1, "min": 0.6}})
    assert worst == {"setup_slack_ns": -0.3, "hold_slack_ns": -0.04}


@pytest.mark.parametrize("missing", ["fast", "slow_hot"])
def test_missing_corner_slack_fails(missing):
    slacks = {"slow": {"max": 0.8874, "min": 0.9611}, "fast": {"max": 1.7064, "min": 0.2521},
              "slow_hot": {"max": 0.8412, "min": 0.9307}}
    del slacks[missing]
    with pytest.raises(MeasureError, match=f"corners {missing}$"):
        flow.worst_over_corners(slacks)


# WHOLE READ-OUT
def test_figures_of_a_finished_flow(tmp_path):
    figures = flow.read_figures(finished_flow(tmp_path), sta_logs)
    # 3 routing, 1 antenna net, 2 deck markers, 1 slew, 2 cap and 4 hold
    assert figures == {
        "violations": 13,
        "setup_slack_ns": 0.8412,
        "hold_slack_ns": 0.2521,
        "setup_slack_slow_ns": 0.8874,
        "hold_slack_slow_ns": 0.9611,
        "setup_slack_fast_ns": 1.7064,
        "hold_slack_fast_ns": 0.2521,
        "setup_slack_slow_hot_ns": 0.8412,
        "hold_slack_slow_hot_ns": 0.9307,
    }


def test_hot_corner_without_its_timing_fails(tmp_path):
    def sta(corner, libraries):
        return "" if corner == "slow_hot" else sta_logs(corner, libraries)

    with pytest.raises(MeasureError, match="'worst slack max' 0 times"):
        flow.read_figures(finished_flow(tmp_path), sta)


def test_flow_without_the_hot_corner_fails(tmp_path):
    folder = finished_flow(tmp_path)
    log = folder / "logs" / flow.STAGE / "6_report.log"
    log.write_text("\n".join(line for line in log.read_text().split("\n") if "slow_hot" not in line))
    with pytest.raises(MeasureError, match="no Liberty for the corners slow_hot"):
        flow.read_figures(folder, sta_logs)


def test_sta_is_given_each_corners_liberty(tmp_path):
    asked = {}

    def sta(corner, libraries):
        asked[corner] = libraries
        return sta_logs(corner, libraries)

    flow.read_figures(finished_flow(tmp_path), sta)
    assert asked == LIBRARIES


@pytest.mark.parametrize("missing", ["reports/5_route_drc.rpt", "reports/6_finish.rpt",
                                     "reports/6_drc_count.rpt", "logs/5_2_route.log", "logs/6_report.log"])
def test_missing_report_fails(tmp_path, missing):
    folder = finished_flow(tmp_path)
    kind, name = missing.split("/")
    (folder / kind / flow.STAGE / name).unlink()
    with pytest.raises(MeasureError, match=f"{name} is missing"):
        flow.read_figures(folder, sta_logs)


def test_unset_run_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert flow.main() == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


# TOOLS
class Done:
    def __init__(self, returncode, stdout=""):
        self.returncode = returncode
        self.stdout = stdout
        self.stderr = ""


def test_failed_flow_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(flow.subprocess, "run", lambda *args, **options: Done(2))
    with pytest.raises(MeasureError, match="the flow failed"):
        flow.measure(tmp_path)


def test_flow_without_final_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(flow.subprocess, "run", lambda *args, **options: Done(0))
    with pytest.raises(MeasureError, match="6_final.v is missing"):
        flow.measure(tmp_path)


def test_failed_sta_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(flow.subprocess, "run", lambda *args, **options: Done(1, "Error: cannot read file"))
    with pytest.raises(MeasureError, match="failed at the fast corner"):
        flow.run_sta("fast", ["/kit/lib/cells__ff_n40C_1v95.lib"], tmp_path, tmp_path)


def test_sta_error_with_clean_exit_fails(tmp_path, monkeypatch):
    output = "Error: 6_final.spef line 12, net x not found.\n" + case("flow_sta_fast.log")
    monkeypatch.setattr(flow.subprocess, "run", lambda *args, **options: Done(0, output))
    with pytest.raises(MeasureError, match="net x not found"):
        flow.run_sta("fast", ["/kit/lib/cells__ff_n40C_1v95.lib"], tmp_path, tmp_path)


def test_sta_script_reads_one_corner_and_the_committed_constraints(tmp_path):
    script = flow.sta_script(["/kit/lib/cells__ff_n40C_1v95.lib"], tmp_path)
    assert script.count("read_liberty") == 1
    assert "read_liberty {/kit/lib/cells__ff_n40C_1v95.lib}" in script
    assert f"read_sdc {{{flow.ROOT / 'flow' / 'constraint.sdc'}}}" in script
    assert f"read_spef {{{tmp_path / '6_final.spef'}}}" in script
