import sys

from measure.waves import MeasureError, post, read_log, read_measure

NAMES = ("r_a", "r_b", "c_a", "c_b")


def mismatch(values):
    """Systematic A/B figures from the input resistances and feedback capacitances."""
    for name in NAMES:
        if values[name] <= 0:
            raise MeasureError(f"{name} is {values[name]:.6g}, not a positive value")
    # The integrator gain goes as 1/RC, so the error is that of the time constants.
    error = values["r_b"] * values["c_b"] / (values["r_a"] * values["c_a"]) - 1
    return {
        "r_a_ohm": values["r_a"],
        "r_b_ohm": values["r_b"],
        "c_a_ff": values["c_a"] * 1e15,
        "c_b_ff": values["c_b"] * 1e15,
        "mismatch_pct": abs(100 * error),
    }


def measure(folder):
    text = read_log(folder)
    return mismatch({name: read_measure(text, name)[0] for name in NAMES})


def main():
    return post("core_match", measure)


if __name__ == "__main__":
    sys.exit(main())
