import sys

import numpy as np

from measure.readout import COLUMNS, held_reads, source_current
from measure.waves import MeasureError, integral, post, read_table, supply


def fit(reads):
    """Pedestal and gain of one integrator by least squares over its calibration reads."""
    charges = np.array([read.charge for read in reads])
    values = np.array([read.value for read in reads])
    if np.ptp(charges) <= 0:
        raise MeasureError("the calibration levels give one charge only")
    gain, pedestal = np.polyfit(charges, values, 1)
    if gain <= 0:
        raise MeasureError(f"the gain is {gain:.3g} V/C, so a sign is wrong")
    return pedestal, gain


def analyse(table, vdd):
    time = table["time"]
    groups = held_reads(table, vdd)
    if len(groups) != 3:
        raise MeasureError(f"the run holds {len(groups)} acquisitions, not two calibrations and a pulse")

    # calibration
    calibration = groups[0] + groups[1]
    line = {side: fit([read for read in calibration if read.cell % 2 == side]) for side in (0, 1)}

    # pulse
    pulse = groups[2]
    estimate = sum((read.value - line[read.cell % 2][0]) / line[read.cell % 2][1] for read in pulse)
    reference = integral(time, source_current(table), min(read.start for read in pulse), max(read.end for read in pulse))
    if reference <= 0:
        raise MeasureError("the proof pulse drew no charge")
    error = 100 * (estimate / reference - 1)

    # supply over the last acquisition and its read-out
    supply = -table["i(vsupply)"]
    begin, finish = groups[1][-1].time, pulse[-1].time
    current = integral(time, supply, begin, finish) / (finish - begin)

    figures = {f"held_{number}": read.value for number, read in enumerate(pulse)}
    figures |= {f"charge_{number}_pc": read.charge * 1e12 for number, read in enumerate(pulse)}
    figures |= {"gain_a_v_per_pc": line[0][1] * 1e-12, "gain_b_v_per_pc": line[1][1] * 1e-12,
                "pedestal_a_v": line[0][0], "pedestal_b_v": line[1][0],
                "charge_reference_pc": reference * 1e12, "charge_sum_pc": estimate * 1e12,
                "sum_error_signed_pct": error, "sum_error_pct": abs(error), "idd_ma": current * 1e3}
    return figures


def main():
    return post("proof", lambda folder: analyse(read_table(folder / "proof.dat", COLUMNS + ["i(vsupply)"]), supply()))


if __name__ == "__main__":
    sys.exit(main())
