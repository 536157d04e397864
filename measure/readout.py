import dataclasses

import numpy as np

from measure.waves import MeasureError, crossings, integral, value_at

CELLS = 8
SOURCE_OHM = 50.0
DIGITIZER_LEAD = 1e-9  # the digitizer samples this long before valid falls
COLUMNS = ["v(clk)", "v(sel)", "v(valid)", "v(out)", "v(pmt)", "v(in)",
           "v(xdut.xs.make_a)", "v(xdut.xs.make_b)",
           *[f"v(smp{cell})" for cell in range(CELLS)], *[f"v(rd{cell})" for cell in range(CELLS)]]


@dataclasses.dataclass
class Read:
    cell: int
    time: float
    value: float
    start: float = 0.0
    end: float = 0.0
    charge: float = 0.0


def source_current(table):
    """Current drawn from the PMT source, positive for a negative pulse."""
    return (table["v(in)"] - table["v(pmt)"]) / SOURCE_OHM


def check_sel(table, half):
    """Exactly one sel transition in every clock period after the first one."""
    time = table["time"]
    edges = crossings(time, table["v(clk)"], half, +1)
    toggles = crossings(time, table["v(sel)"], half, 0)
    if len(toggles) == 0:
        raise MeasureError("sel never toggles")
    periods = [(start, end) for start, end in zip(edges[:-1], edges[1:]) if end > toggles[0]]
    for start, end in periods:
        count = np.count_nonzero((toggles >= start) & (toggles < end))
        if count != 1:
            raise MeasureError(f"sel toggles {count} times in the period from {start * 1e9:.1f} ns")
    return len(periods)


def handovers(table, half):
    """Instants at which the windows change, midway between the two steering edges."""
    time = table["time"]
    begin = crossings(time, table["v(sel)"], half, 0)[0]
    a_edges = crossings(time, table["v(xdut.xs.make_a)"], half, 0)
    b_edges = crossings(time, table["v(xdut.xs.make_b)"], half, 0)
    a_edges, b_edges = a_edges[a_edges > begin], b_edges[b_edges > begin]
    found = []
    for edge in a_edges:
        nearest = b_edges[np.argmin(np.abs(b_edges - edge))] if len(b_edges) else np.inf
        if abs(nearest - edge) > 2e-9:
            raise MeasureError(f"the steering edge at {edge * 1e9:.2f} ns has no partner")
        found.append((edge + nearest) / 2)
    return np.array(found)


def reads(table, half):
    """Every read: its cell, and the output the digitizer takes just before valid falls."""
    time = table["time"]
    rises = crossings(time, table["v(valid)"], half, +1)
    falls = crossings(time, table["v(valid)"], half, -1)
    found = []
    for rise in rises:
        later = falls[falls > rise]
        if len(later) == 0:
            break
        fall = later[0]
        middle = (rise + fall) / 2
        active = [cell for cell in range(CELLS) if value_at(time, table[f"v(rd{cell})"], middle) > half]
        if len(active) != 1:
            raise MeasureError(f"{len(active)} read strobes are high in the read at {middle * 1e9:.1f} ns")
        sample = value_at(time, table["v(out)"], fall - DIGITIZER_LEAD)
        found.append(Read(active[0], fall, float(sample)))
    return found


def acquisitions(all_reads, period):
    """Reads grouped by acquisition: eight reads of eight different cells, two periods apart."""
    groups, current = [], []
    for read in all_reads:
        if current and read.time - current[-1].time > 3 * period:
            groups.append(current)
            current = []
        current.append(read)
    if current:
        groups.append(current)
    for group in groups:
        if sorted(read.cell for read in group) != list(range(CELLS)):
            raise MeasureError(f"the acquisition read at {group[0].time * 1e9:.0f} ns does not read each cell once")
    return groups


def attach_windows(table, group, half, edges):
    """Each read's window: the one that ended at the first handover after its cell last began to track."""
    time, current = table["time"], source_current(table)
    for read in group:
        starts = crossings(time, table[f"v(smp{read.cell})"], half, +1)
        starts = starts[starts < group[0].time]
        if len(starts) == 0:
            raise MeasureError(f"cell {read.cell} never tracked before its read")
        after = np.nonzero(edges > starts[-1])[0]
        if len(after) == 0 or after[0] == 0:
            raise MeasureError(f"cell {read.cell} has no complete window before it tracked")
        read.start, read.end = edges[after[0] - 1], edges[after[0]]
        read.charge = integral(time, current, read.start, read.end)


def held_reads(table, vdd):
    """Every acquisition's reads, each with its window and that window's source charge."""
    half = vdd / 2
    check_sel(table, half)
    edges = handovers(table, half)
    clock = crossings(table["time"], table["v(clk)"], half, +1)
    period = float(np.median(np.diff(clock)))
    groups = acquisitions(reads(table, half), period)
    for group in groups:
        attach_windows(table, group, half, edges)
    return groups
