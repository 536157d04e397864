import math
import sys

from measure.waves import MeasureError, post, read_log, read_measure

# output level of each point, in V
POINTS = {"quiescent": 0.55, "peak": 1.05}
# A servo that failed leaves the output elsewhere, so a level off by more fails.
LEVEL_TOLERANCE = 0.05


def gain_db(output, difference):
    if output <= 0 or difference <= 0:
        raise MeasureError(f"amplitudes {output:.4g} V and {difference:.4g} V are not both positive")
    return 20 * math.log10(output / difference)


def analyse(text):
    """DC gain at each output level, in dB, and the lower of the two."""
    figures = {}
    for point, target in POINTS.items():
        level = read_measure(text, f"out_{point}_v")[0]
        if abs(level - target) > LEVEL_TOLERANCE:
            raise MeasureError(f"the {point} output sat at {level:.3f} V, not near {target} V")
        output = read_measure(text, f"output_{point}_v")[0]
        difference = read_measure(text, f"input_{point}_v")[0]
        figures[f"gain_{point}_db"] = gain_db(output, difference)
    figures["gain_db"] = min(figures[f"gain_{point}_db"] for point in POINTS)
    return figures


def main():
    return post("ota_gain", lambda folder: analyse(read_log(folder)))


if __name__ == "__main__":
    sys.exit(main())
