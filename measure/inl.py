import sys

import numpy as np

from measure.readout import COLUMNS, held_reads
from measure.waves import MeasureError, crossings, post, read_table, supply

SIDES = {0: "a", 1: "b"}
POINTS = 8  # held samples each integrator needs for its best line


def nonlinearity(reads):
    """Worst distance from the best line, in percent of the span that line gives up to the largest charge."""
    charges = np.array([read.charge for read in reads])
    values = np.array([read.value for read in reads])
    if len(reads) < 3 or np.ptp(charges) <= 0:
        raise MeasureError("too few distinct charges for a best line")
    gain, pedestal = np.polyfit(charges, values, 1)
    if gain <= 0:
        raise MeasureError(f"the gain is {gain:.3g} V/C, so a sign is wrong")
    residual = values - (pedestal + gain * charges)
    return 100 * np.max(np.abs(residual)) / (gain * np.max(charges))


def analyse(table, vdd):
    groups = held_reads(table, vdd)
    every = [read for group in groups for read in group]
    figures = {}
    for side, name in SIDES.items():
        reads = [read for read in every if read.cell % 2 == side]
        if len(reads) < POINTS:
            raise MeasureError(f"integrator {name.upper()} has {len(reads)} held samples, fewer than {POINTS}")
        figures[f"inl_{name}_pct_fs"] = nonlinearity(reads)
        figures[f"lowest_{name}_pct_fs"] = 100 * min(read.charge for read in reads) / max(read.charge for read in reads)
    figures["inl_pct_fs"] = max(figures[f"inl_{name}_pct_fs"] for name in SIDES.values())
    figures["peak_held_v"] = max(read.value for read in every)

    # summing nodes while integrating, once the sequencer runs
    running = table["time"] > crossings(table["time"], table["v(sel)"], vdd / 2, 0)[0]
    excursion = 0.0
    for name in SIDES.values():
        integrating = running & (table[f"v(xdut.xs.make_{name})"] > vdd / 2)
        offset = table[f"v(xdut.sum_{name})"][integrating] - table["v(vcm)"][integrating]
        excursion = max(excursion, float(np.max(np.abs(offset))))
    figures["sum_excursion_mv"] = 1e3 * excursion
    return figures


def main():
    wanted = COLUMNS + ["v(vcm)", "v(xdut.sum_a)", "v(xdut.sum_b)"]
    return post("inl", lambda folder: analyse(read_table(folder / "inl.dat", wanted), supply()))


if __name__ == "__main__":
    sys.exit(main())
