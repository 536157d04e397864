import sys

from measure.waves import post, read_log, read_measure

FULL_SCALE = 0.5  # volts of held sample


def analyse(text):
    """Difference of the held samples after a late and an on-time strobe, in percent of full scale."""
    nominal = read_measure(text, "held_nominal")[0]
    skewed = read_measure(text, "held_skewed")[0]
    return {"skew_error_signed_pct": 100 * (skewed - nominal) / FULL_SCALE,
            "skew_error_pct": 100 * abs(skewed - nominal) / FULL_SCALE}


def main():
    return post("skew", lambda folder: analyse(read_log(folder)))


if __name__ == "__main__":
    sys.exit(main())
