import re
import sys
from pathlib import Path

import numpy as np

from measure.readout import COLUMNS, held_reads, source_current
from measure.waves import NUMBER, MeasureError, integral, post, read_log, read_measure, read_table, supply

ZERO_SHARE = 0.05  # a calibration window below this share of the largest is a zero-input window
LEVEL_SHARE = 0.5  # and one above this share is a level window


def classify(reads):
    """The zero-input and the level windows of a calibration, and nothing else."""
    largest = max(abs(read.charge) for read in reads)
    zero = [read for read in reads if abs(read.charge) < ZERO_SHARE * largest]
    level = [read for read in reads if read.charge > LEVEL_SHARE * largest]
    if len(zero) + len(level) != len(reads):
        raise MeasureError("a calibration window is neither at zero input nor at the level")
    if not zero or not level:
        raise MeasureError(f"the calibration holds {len(zero)} zero-input and {len(level)} level windows")
    return zero, level


def quiescent_current(reads):
    """Source current at zero input, from the calibration's zero-input windows.

    The summing nodes sit a little off the source's level, so a small steady
    current flows even at zero input. It is no part of any pulse, and a zero
    input calibration takes it into the pedestal, so every charge below is
    counted from it."""
    zero, _ = classify(reads)
    return sum(read.charge for read in zero) / sum(read.end - read.start for read in zero)


def signal(read, current):
    return read.charge - current * (read.end - read.start)


def calibrate(reads, share, current):
    """Pedestal at zero input, gain at the known level, and the full-scale charge, of one integrator.

    share is the level's part of full scale, so the largest level window,
    which the level fills from end to end, also gives the charge of a
    full-scale window."""
    zero, level = classify(reads)
    pedestal = float(np.mean([read.value for read in zero]))
    charges = np.array([signal(read, current) for read in level])
    gain = float(np.sum(charges * (np.array([read.value for read in level]) - pedestal)) / np.sum(charges ** 2))
    if gain <= 0:
        raise MeasureError(f"the gain is {gain:.3g} V/C, so a sign is wrong")
    return pedestal, gain, float(np.max(charges)) / share


def analyse(table, vdd, share):
    return figures_of(evaluate(table, vdd, share))


def evaluate(table, vdd, share):
    """The calibration lines and the pulse's reads, estimates and errors."""
    time = table["time"]
    if not 0 < share <= 1:
        raise MeasureError(f"the calibration level is {share} of full scale")
    groups = held_reads(table, vdd)
    if len(groups) != 2:
        raise MeasureError(f"the run holds {len(groups)} acquisitions, not a calibration and a pulse")

    # calibration
    calibration, pulse = groups
    current = quiescent_current(calibration)
    line = {side: calibrate([read for read in calibration if read.cell % 2 == side], share, current) for side in (0, 1)}

    # pulse
    estimates = [(read.value - line[read.cell % 2][0]) / line[read.cell % 2][1] for read in pulse]
    window_errors = [100 * (estimate - signal(read, current)) / line[read.cell % 2][2]
                     for estimate, read in zip(estimates, pulse)]
    start, end = min(read.start for read in pulse), max(read.end for read in pulse)
    reference = integral(time, source_current(table), start, end) - current * (end - start)
    if reference <= 0:
        raise MeasureError("the proof pulse drew no charge")
    error = 100 * (sum(estimates) / reference - 1)

    # supply over the pulse acquisition and its read-out
    supply = -table["i(vsupply)"]
    begin, finish = calibration[-1].time, pulse[-1].time
    supply_current = integral(time, supply, begin, finish) / (finish - begin)
    return dict(pulse=pulse, line=line, current=current, estimates=estimates, window_errors=window_errors,
                reference=reference, error=error, supply_current=supply_current)


def figures_of(result):
    pulse, line, current, estimates = result["pulse"], result["line"], result["current"], result["estimates"]
    window_errors, reference, error = result["window_errors"], result["reference"], result["error"]
    supply_current = result["supply_current"]
    figures = {f"held_{number}": read.value for number, read in enumerate(pulse)}
    figures |= {f"charge_{number}_pc": signal(read, current) * 1e12 for number, read in enumerate(pulse)}
    figures |= {f"window_error_{number}_pct_fs": value for number, value in enumerate(window_errors)}
    figures |= {"gain_a_v_per_pc": line[0][1] * 1e-12, "gain_b_v_per_pc": line[1][1] * 1e-12,
                "pedestal_a_v": line[0][0], "pedestal_b_v": line[1][0],
                "full_scale_a_pc": line[0][2] * 1e12, "full_scale_b_pc": line[1][2] * 1e12,
                "quiescent_source_ua": current * 1e6,
                "charge_reference_pc": reference * 1e12, "charge_sum_pc": sum(estimates) * 1e12,
                "sum_error_signed_pct": error, "sum_error_pct": abs(error),
                "window_error_pct_fs": max(abs(value) for value in window_errors), "idd_ma": supply_current * 1e3}
    return figures


def report(result):
    """Each held window against its charge, both in % of its integrator's full scale, and the sum."""
    lines = ["window  cell  integrator  charge % FS  held % FS  error % FS"]
    for number, (read, estimate, window_error) in enumerate(zip(result["pulse"], result["estimates"],
                                                                  result["window_errors"])):
        full_scale = result["line"][read.cell % 2][2]
        charge = 100 * signal(read, result["current"]) / full_scale
        lines.append(f"{number:>6}  {read.cell:>4}  {'AB'[read.cell % 2]:>10}  {charge:>11.3f}  "
                     f"{100 * estimate / full_scale:>9.3f}  {window_error:>10.3f}")
    total = sum(result["estimates"])
    lines.append(f"held samples sum to {total * 1e12:.4f} pC against {result['reference'] * 1e12:.4f} pC "
                 f"from the source, an error of {result['error']:+.3f} %")
    return "\n".join(lines)


def deck_supply(folder):
    """The supply that a finished run's deck was given, for a table read outside signoff."""
    deck = folder / "run.sp"
    if not deck.is_file():
        raise MeasureError(f"{deck} is missing")
    found = re.findall(r"(?im)^\.param\s+vdd\s*=\s*(\S+)\s*$", deck.read_text(errors="replace"))
    if len(set(found)) != 1 or not re.fullmatch(NUMBER, found[0]):
        raise MeasureError(f"{deck} does not set vdd to one number")
    return float(found[0])


def measure(folder, vdd=None, evaluated=False):
    share = read_measure(read_log(folder), "calibration_share")[0]
    result = evaluate(read_table(folder / "proof.dat", COLUMNS + ["i(vsupply)"]), vdd or supply(), share)
    return result if evaluated else figures_of(result)


def main(arguments):
    if not arguments:
        return post("proof", measure)
    if len(arguments) != 2 or arguments[0] != "--table":
        print("usage: python3 -m measure.proof [--table RUN_FOLDER]", file=sys.stderr)
        return 2
    try:
        folder = Path(arguments[1])
        print(report(measure(folder, deck_supply(folder), evaluated=True)))
    except MeasureError as error:
        print(f"proof: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
