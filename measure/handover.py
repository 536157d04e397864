import os
import re
import sys
from pathlib import Path

from measure.waves import MeasureError, print_figures

LEVELS = ("zero", "low", "high")
NAMES = [f"q_{kind}_{level}" for level in LEVELS for kind in ("dump", "source")]


def read_measures(text, names):
    """The values ngspice's measures printed, each exactly once and as a number."""
    found = {}
    for name in names:
        lines = re.findall(rf"(?im)^\s*{name}\s*=\s*(\S+)", text)
        if len(lines) != 1:
            raise MeasureError(f"{name} is printed {len(lines)} times")
        try:
            found[name] = float(lines[0])
        except ValueError:
            raise MeasureError(f"{name} reads '{lines[0]}', not a number") from None
    return found


def handover_error(measures, level):
    """Charge lost to vdump at each handover, in percent of one integrator's charge in a period.

    At every instant one input branch is steered to vdump, so over whole periods
    vdump ideally delivers half the source charge; the excess is diverted charge.
    The zero-input run takes out offset and injection, which are pedestals."""
    dump = -(measures[f"q_dump_{level}"] - measures["q_dump_zero"])
    source = -(measures[f"q_source_{level}"] - measures["q_source_zero"])
    if source <= 0:
        raise MeasureError(f"the {level} level drew no charge from the source")
    return 200 * (dump - source / 2) / source


def analyse(text):
    measures = read_measures(text, NAMES)
    low, high = handover_error(measures, "low"), handover_error(measures, "high")
    return {"error_low_pct": low, "error_high_pct": high, "error_pct": max(abs(low), abs(high))}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        log = folder / "run.log"
        if not log.is_file():
            raise MeasureError(f"{log} is missing")
        print_figures(analyse(log.read_text(errors="replace")))
    except MeasureError as error:
        print(f"handover: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
