import sys

from measure.waves import MeasureError, post, read_log, read_measure

NAMES = ("r_a", "r_b", "c_a", "c_b", "c_unit")
# codes the deck runs besides 16, each printed as c_b_codeN
CODES = (0, 1, 2, 4, 8, 15, 17)
WEIGHTS = (1, 2, 4, 8, 16)


def time_constant_error(values, c_b):
    """B's RC against A's, in percent; the integrator gain goes as 1/RC."""
    return 100 * (values["r_b"] * c_b / (values["r_a"] * values["c_a"]) - 1)


def capacitance_at(values, code):
    return values["c_b"] if code == 16 else values[f"c_b_code{code}"]


def mismatch(values):
    """Systematic A/B figures from the input resistances and feedback capacitances."""
    for name, value in values.items():
        if value <= 0:
            raise MeasureError(f"{name} is {value:.6g}, not a positive value")
    figures = {
        "r_a_ohm": values["r_a"],
        "r_b_ohm": values["r_b"],
        "c_a_ff": values["c_a"] * 1e15,
        "c_b_ff": values["c_b"] * 1e15,
        "mismatch_pct": abs(time_constant_error(values, values["c_b"])),
    }
    for code in (15, 17):
        figures[f"ab_code{code}_pct"] = time_constant_error(values, capacitance_at(values, code))

    # Each bit alone against code 0, and against its weight in the kit's unit.
    for weight in WEIGHTS:
        step = capacitance_at(values, weight) - values["c_b_code0"]
        if step <= 0:
            raise MeasureError(f"bit {weight} adds {step * 1e15:.4g} fF, not a positive step")
        figures[f"step_b{weight}_ff"] = step * 1e15
        figures[f"step_b{weight}_pct"] = 100 * (step / (weight * values["c_unit"]) - 1)
    return figures


def measure(folder):
    text = read_log(folder)
    names = NAMES + tuple(f"c_b_code{code}" for code in CODES)
    return mismatch({name: read_measure(text, name)[0] for name in names})


def main():
    return post("core_match", measure)


if __name__ == "__main__":
    sys.exit(main())
