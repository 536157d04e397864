import re
import sys

from measure.waves import MeasureError, post, read_log, read_measure


def analyse(text):
    """Change of each held top plate over the span, in mV, and the worst magnitude."""
    cells = sorted({int(number) for number in re.findall(r"(?im)^\s*held_v(\d+)\s*=", text)})
    if not cells:
        raise MeasureError("the log holds no held level")
    figures = {}
    for cell in cells:
        read_measure(text, f"opened_at{cell}")
        held = read_measure(text, f"held_v{cell}")[0]
        end = read_measure(text, f"end_v{cell}")[0]
        figures[f"droop_mv{cell}"] = 1000 * (end - held)
    figures["droop_mv"] = max(abs(value) for value in figures.values())
    return figures


def main():
    return post("droop", lambda folder: analyse(read_log(folder)))


if __name__ == "__main__":
    sys.exit(main())
