import re
import sys
from pathlib import Path

import numpy as np

from measure.waves import MeasureError, post, read_table, value_at

CELL_NETLIST = Path(__file__).resolve().parent.parent / "cells" / "sample_hold.spice"
FULL_SCALE = 0.5  # volts of held sample
OVER_RANGE = (0, 1)  # cells that hold the windows run into the clamp
IN_RANGE = (2, 3)  # cells that hold in-range windows after them
AFTER = {2: 6, 3: 7, 4: 6, 5: 7}  # cell after the over-range, and its steady reference
HELD_AT = 355e-9


def devices(text):
    """Name, drain, gate, source, body and polarity of each transistor at the top of the sample_hold cell."""
    match = re.search(r"(?ms)^\.subckt\s+sample_hold\s+([^\n]*)$(.*?)^\.ends", text)
    if not match:
        raise MeasureError("the netlist has no sample_hold subcircuit")
    ports = match.group(1).split()
    found = []
    for line in match.group(2).splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("XM"):
            continue
        if len(words) < 6 or not re.search(r"[np]fet", words[5]):
            raise MeasureError(f"cannot read the transistor line '{line.strip()}'")
        found.append((words[0], *words[1:5], "p" if "pfet" in words[5] else "n"))
    if not found:
        raise MeasureError("the sample_hold subcircuit holds no transistor")
    return ports, found


def node_column(node, cell, ports):
    """Column of one node of cell k in the bench's table."""
    if node == "vss":
        return None
    if node in ports:
        return {"integrator_out": "out_a" if cell % 2 == 0 else "out_b", "top": f"top{cell}", "vsh": "vsh", "vdd": "vdd"}[node]
    return f"xh{cell}.{node}"


def stress(table, ports, transistors, cells):
    """Largest gate-source, gate-drain and drain-source voltage in the cells, and largest forward bias of a source or drain junction."""
    worst, forward = 0.0, -np.inf
    zero = np.zeros_like(table["time"])
    for cell in cells:
        for name, *nodes, polarity in transistors:
            columns = [node_column(node, cell, ports) for node in nodes]
            missing = [column for column in columns if column is not None and column not in table]
            if missing:
                raise MeasureError(f"the run lacks {', '.join(missing)} for {name} of cell {cell}")
            drain, gate, source, body = (zero if column is None else table[column] for column in columns)
            for difference in (gate - source, gate - drain, drain - source):
                worst = max(worst, float(np.max(np.abs(difference))))
            sign = 1 if polarity == "p" else -1
            for terminal in (drain, source):
                forward = max(forward, float(np.max(sign * (terminal - body))))
    return worst, forward


def recovery(table):
    """Held samples of the windows after the over-range against the steady windows of the same integrator, in % FS."""
    time = table["time"]
    figures = {}
    for cell, reference in AFTER.items():
        held = value_at(time, table[f"top{cell}"], HELD_AT)
        steady = value_at(time, table[f"top{reference}"], HELD_AT)
        figures[f"recovery_{cell}_pct_fs"] = 100 * (held - steady) / FULL_SCALE
    figures["recovery_pct_fs"] = max(abs(value) for value in figures.values())
    return figures


def analyse(table, netlist_text):
    """Figures as name and value pairs. stress_v comes twice, the in-range cells' worst first, so
    that the one row holds both."""
    ports, transistors = devices(netlist_text)
    in_range, forward_in_range = stress(table, ports, transistors, IN_RANGE)
    over_range, forward_over_range = stress(table, ports, transistors, OVER_RANGE)
    figures = [("stress_in_range_v", in_range), ("stress_over_range_v", over_range),
               ("stress_v", in_range), ("stress_v", over_range),
               ("forward_v", max(forward_in_range, forward_over_range)),
               ("out_peak_v", float(max(np.max(table["out_a"]), np.max(table["out_b"]))))]
    return figures + list(recovery(table).items())


def columns():
    return ["vdd", "vsh", "out_a", "out_b", *[f"top{cell}" for cell in range(8)]]


def main():
    return post("overrange", lambda folder: analyse(read_table(folder / "overrange.dat", columns()), CELL_NETLIST.read_text()))


if __name__ == "__main__":
    sys.exit(main())
