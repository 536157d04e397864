import sys

import numpy as np

from measure.waves import crossings, post, read_table

RAMPS = {"1us": "settle_1us_ramp_us", "1ms": "settle_1ms_ramp_us"}
OUTPUTS = ["i(vsense_a)", "i(vsense_b)", "i(vsense_buf)"]
BAND = 0.01  # settled within 1 % of the final current
STARTED = 5e-6  # an output below this at the end never started
NEVER = 1e6  # the settling time, in us, of a bias that never started


def settling(table):
    """Time from the end of the supply ramp until every output stays within 1 % of its final value, in us."""
    time, supply = table["time"], table["v(supply_source)"]
    ramp_end = time[np.argmax(supply >= supply.max())]
    worst = 0.0
    for name in OUTPUTS:
        current = table[name]
        final = current[-1]
        if final < STARTED:
            return NEVER
        error = np.abs(current / final - 1)
        last = crossings(time, error, BAND, -1)[-1] if np.any(error > BAND) else time[0]
        worst = max(worst, last - ramp_end)
    return max(worst, 0.0) * 1e6


def analyse(tables):
    figures = {RAMPS[name]: settling(table) for name, table in tables.items()}
    figures["bias_a_ua"] = float(tables["1us"]["i(vsense_a)"][-1]) * 1e6
    figures["settle_us"] = max(figures[name] for name in RAMPS.values())
    return figures


def read_all(folder):
    return {name: read_table(folder / f"startup_{name}.dat", ["v(supply_source)", *OUTPUTS]) for name in RAMPS}


def main():
    return post("startup", lambda folder: analyse(read_all(folder)))


if __name__ == "__main__":
    sys.exit(main())
