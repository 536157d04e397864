import sys

from measure.waves import MeasureError, post, read_log, read_measure

READS = ("full", "empty")


def analyse(text):
    """Distance of out at the digitizer's instant from its settled value there, in mV, for each read and the worst.

    The settled value is the line through the two late readings, taken back
    to the instant, so that slow leakage on the bus does not count."""
    first, second, third = (read_measure(text, f"instant_{name}")[0] for name in ("lead", "settled", "late"))
    if not 0 < first < second < third:
        raise MeasureError("the instants of the reading do not rise")
    figures = {}
    for read in READS:
        sampled = read_measure(text, f"sampled_{read}")[0]
        settled = read_measure(text, f"settled_{read}")[0]
        late = read_measure(text, f"late_{read}")[0]
        slope = (late - settled) / (third - second)
        reference = settled - slope * (second - first)
        figures[f"settle_error_{read}_mv"] = 1000 * (sampled - reference)
        figures[f"drift_{read}_uv_per_ns"] = 1e6 * slope * 1e-9
        figures[f"out_{read}_v"] = reference
    figures["settle_error_mv"] = max(abs(figures[f"settle_error_{read}_mv"]) for read in READS)
    return figures


def main():
    return post("read_settle", lambda folder: analyse(read_log(folder)))


if __name__ == "__main__":
    sys.exit(main())
