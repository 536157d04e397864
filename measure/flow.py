import math
import os
import re
import subprocess
import sys
from pathlib import Path

from measure.waves import MeasureError, print_figures


ROOT = Path(__file__).resolve().parents[1]
DESIGN = "sequencer"
STAGE = Path("sky130hd") / DESIGN / "base"
# The kit's Liberty condition of each corner in flow/config.mk, which the
# rows name, so that a corner given another file fails.
CORNERS = {
    "slow": "ss_n40C_1v60",
    "fast": "ff_n40C_1v95",
    "slow_hot": "ss_100C_1v60",
}

# Setup and hold misses are counted here as well as in the slack figures.
FINISH_COUNTS = (
    "max slew violation count",
    "max fanout violation count",
    "max cap violation count",
    "setup violation count",
    "hold violation count",
)

COORDINATE = r"[-+]?\d+(?:\.\d+)?"
BOX = rf"\({COORDINATE}, {COORDINATE}\) - \({COORDINATE}, {COORDINATE}\)"


# REPORTS
def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    return path.read_text()


def route_violations(text):
    """Violations listed by the detailed router; its report is empty when there are none."""
    kinds = 0
    boxes = 0
    for line in text.splitlines():
        if not line.strip():
            continue
        if re.fullmatch(r"violation type: \S.*", line):
            kinds += 1
        elif kinds and re.fullmatch(r"\s+srcs:.*", line):
            continue
        elif kinds and re.fullmatch(rf"\s+bbox = {BOX} on Layer \S+", line):
            boxes += 1
        else:
            raise MeasureError(f"the DRC report holds a line that is not part of a violation: '{line.strip()}'")
    if boxes != kinds:
        raise MeasureError(f"the DRC report lists {kinds} violations but {boxes} boxes")
    return kinds


def antenna_violations(text):
    """Nets that break the antenna rule at the last check of the route log, which the flow makes after its repairs."""
    found = re.findall(r"(?m)^\[INFO ANT-0002\] Found (.*) net violations\.$", text)
    if not found:
        raise MeasureError("the route log has no antenna check")
    if not re.fullmatch(r"\d+", found[-1]):
        raise MeasureError(f"the last antenna check reads '{found[-1]}', not a count")
    return int(found[-1])


def deck_violations(text):
    """Markers in the KLayout DRC database, as the flow counts them into 6_drc_count.rpt."""
    if not re.fullmatch(r"\d+\n?", text):
        raise MeasureError(f"6_drc_count.rpt reads '{text.strip()}', not a count")
    return int(text)


def finish_counts(text):
    """The violation counts of 6_finish.rpt, by their labels."""
    counts = {}
    for label in FINISH_COUNTS:
        found = re.findall(rf"(?m)^{label} (.*)$", text)
        if len(found) != 1:
            raise MeasureError(f"6_finish.rpt prints '{label}' {len(found)} times")
        if not re.fullmatch(r"\d+", found[0]):
            raise MeasureError(f"'{label}' reads '{found[0]}', not a count")
        counts[label] = int(found[0])
    return counts


def liberty_by_corner(text):
    """Liberty files of each corner, from the read_liberty commands that the final step logs."""
    libraries = {}
    for corner, path in re.findall(r"(?m)^read_liberty -corner (\S+) (\S+)$", text):
        libraries.setdefault(corner, []).append(path)
    missing = [corner for corner in CORNERS if corner not in libraries]
    if missing:
        raise MeasureError(f"the final step read no Liberty for the corners {', '.join(missing)}")
    for corner, condition in CORNERS.items():
        if not all(Path(path).name.endswith(f"__{condition}.lib") for path in libraries[corner]):
            raise MeasureError(f"the {corner} corner read {', '.join(libraries[corner])}, not {condition}")
    return libraries


def worst_slacks(text):
    """Worst setup (max) and hold (min) slack of one corner's OpenSTA run, in ns."""
    slacks = {}
    for side in ("max", "min"):
        found = re.findall(rf"(?m)^worst slack {side} (.*)$", text)
        if len(found) != 1:
            raise MeasureError(f"OpenSTA prints 'worst slack {side}' {len(found)} times")
        try:
            value = float(found[0])
        except ValueError:
            raise MeasureError(f"'worst slack {side}' reads '{found[0]}', not a slack") from None
        if not math.isfinite(value):
            raise MeasureError(f"'worst slack {side}' reads '{found[0]}', not a finite slack")
        slacks[side] = value
    return slacks


def worst_over_corners(slacks):
    """Worst setup and hold slack over the corners, from each corner's worst_slacks."""
    missing = [corner for corner in CORNERS if corner not in slacks]
    if missing:
        raise MeasureError(f"no slack for the corners {', '.join(missing)}")
    return {
        "setup_slack_ns": min(slacks[corner]["max"] for corner in CORNERS),
        "hold_slack_ns": min(slacks[corner]["min"] for corner in CORNERS),
    }


# ONE CORNER AT A TIME
# With every corner in one session, 6_finish.rpt prints one worst setup slack
# over them all, and hold only as the worst path of each path group. Each corner
# is timed again on its own for its worst setup and hold slack.
def sta_script(libraries, results):
    lines = [f"read_liberty {{{path}}}" for path in libraries]
    lines += [
        f"read_verilog {{{results / '6_final.v'}}}",
        f"link_design {DESIGN}",
        f"read_spef {{{results / '6_final.spef'}}}",
        f"read_sdc {{{ROOT / 'flow' / 'constraint.sdc'}}}",
        "set_propagated_clock [all_clocks]",
        "report_worst_slack -max -digits 4",
        "report_worst_slack -min -digits 4",
    ]
    return "\n".join(lines) + "\n"


def run_sta(corner, libraries, results, folder):
    script = folder / f"sta_{corner}.tcl"
    log = folder / f"sta_{corner}.log"
    script.write_text(sta_script(libraries, results))
    try:
        done = subprocess.run(["sta", "-no_splash", "-exit", str(script)], capture_output=True, text=True)
    except FileNotFoundError:
        raise MeasureError("OpenSTA (sta) is not on the path") from None
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise MeasureError(f"OpenSTA failed at the {corner} corner (exit {done.returncode}), see {log}")
    errors = [line for line in done.stdout.splitlines() if line.startswith("Error")]
    if errors:
        raise MeasureError(f"OpenSTA reports at the {corner} corner: {errors[0]}")
    return done.stdout


# FIGURES
def read_figures(work, sta):
    """The bench's figures from a finished flow under work; sta(corner, libraries) gives one corner's OpenSTA output."""
    reports = work / "reports" / STAGE
    logs = work / "logs" / STAGE

    # Routing DRC, antenna nets at the router's last check, markers of the
    # flow's KLayout deck, and the slew, fanout, capacitance, setup and hold
    # counts of 6_finish.rpt.
    violations = route_violations(read_report(reports / "5_route_drc.rpt"))
    violations += antenna_violations(read_report(logs / "5_2_route.log"))
    violations += deck_violations(read_report(reports / "6_drc_count.rpt"))
    violations += sum(finish_counts(read_report(reports / "6_finish.rpt")).values())

    # OpenSTA's 'worst slack max' and 'worst slack min' lines at each corner,
    # under the committed SDC and so with its derate.
    libraries = liberty_by_corner(read_report(logs / "6_report.log"))
    slacks = {corner: worst_slacks(sta(corner, libraries[corner])) for corner in CORNERS}
    figures = {"violations": violations, **worst_over_corners(slacks)}
    for corner in CORNERS:
        figures[f"setup_slack_{corner}_ns"] = slacks[corner]["max"]
        figures[f"hold_slack_{corner}_ns"] = slacks[corner]["min"]
    return figures


def measure(folder):
    if not folder.is_dir():
        raise MeasureError(f"{folder} is not a folder")
    work = folder / "flow"
    log = folder / "flow.log"
    with open(log, "w") as output:
        done = subprocess.run(["bash", str(ROOT / "flow" / "run.sh"), str(work)], stdout=output, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise MeasureError(f"the flow failed (exit {done.returncode}), see {log}")

    results = work / "results" / STAGE
    for name in ("6_final.v", "6_final.spef"):
        if not (results / name).is_file():
            raise MeasureError(f"{results / name} is missing")
    return read_figures(work, lambda corner, libraries: run_sta(corner, libraries, results, folder))


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("flow: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        print_figures(measure(Path(folder).resolve()))
    except MeasureError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
