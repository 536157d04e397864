import sys

import numpy as np

from measure.waves import MeasureError, crossings, post, read_rows

POINTS = ("quiescent", "peak")
PROBE = ("v(out_a)", "i(vprobe)")


def read_complex(path, names):
    """Frequency and complex vectors of an AC run's wrdata file, each vector as a real and an imaginary column."""
    header, data = read_rows(path, "frequency")
    vectors = {}
    for name in names:
        columns = [index for index, word in enumerate(header) if word == name]
        if len(columns) != 2:
            raise MeasureError(f"{path} lacks the real and imaginary columns of {name}")
        vectors[name] = data[:, columns[0]] + 1j * data[:, columns[1]]
    return data[:, 0], vectors


def tian(voltage_run, current_run):
    """Loop gain from a voltage and a current injection of the probe (Tian's formula)."""
    v1, i1 = voltage_run
    v2, i2 = current_run
    return -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))


def margins(frequency, loop):
    """Unity-gain frequency, phase margin and gain margin of a loop gain that starts near 0 degrees."""
    gain = 20 * np.log10(np.abs(loop))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    phase -= 360 * np.round(phase[0] / 360)
    log_frequency = np.log10(frequency)
    unity = crossings(log_frequency, gain, 0.0, -1)
    if len(unity) == 0:
        raise MeasureError("the loop gain never falls through 0 dB")
    figures = {"ugf_mhz": 10 ** unity[0] / 1e6, "pm_deg": 180 + float(np.interp(unity[0], log_frequency, phase))}
    inverted = crossings(log_frequency, phase, -180.0, -1)
    if len(inverted):
        figures["gain_margin_db"] = -float(np.interp(inverted[0], log_frequency, gain))
    return figures


def analyse(runs):
    figures = {}
    for point in POINTS:
        frequency, voltage = runs[point]["voltage"]
        other, current = runs[point]["current"]
        if not np.array_equal(frequency, other):
            raise MeasureError(f"the two {point} runs have different frequencies")
        found = margins(frequency, tian([voltage[name] for name in PROBE], [current[name] for name in PROBE]))
        figures[f"ugf_{point}_mhz"] = found["ugf_mhz"]
        figures[f"pm_{point}_deg"] = found["pm_deg"]
        if "gain_margin_db" in found:
            figures[f"gain_margin_{point}_db"] = found["gain_margin_db"]
    figures["pm_deg"] = min(figures[f"pm_{point}_deg"] for point in POINTS)
    return figures


def read_all(folder):
    return {point: {injection: read_complex(folder / f"loop_{point}_{injection}.dat", PROBE) for injection in ("voltage", "current")}
            for point in POINTS}


def main():
    return post("loop", lambda folder: analyse(read_all(folder)))


if __name__ == "__main__":
    sys.exit(main())
