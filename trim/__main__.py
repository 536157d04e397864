import os
import sys
from pathlib import Path

from trim.ngspice import Session, body_of, deck_text, levels_of
from trim.procedure import TrimError, evaluate, figures, search

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "trim_pair.sp"


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise TrimError(f"{name} is not set")
    return value


def write_steps(path, trim):
    rows = ["code,gain_a,gain_b,error_pct,pedestal_a_v,pedestal_b_v"]
    rows += [f"{point.code},{point.gain_a:.8g},{point.gain_b:.8g},{point.error_pct:.6g},"
             f"{point.pedestal_a:.8g},{point.pedestal_b:.8g}" for point in trim.simulated]
    path.write_text("\n".join(rows) + "\n")


def run(bench):
    folder = Path(setting("SIGNOFF_DIR"))
    header, netlist = setting("SIGNOFF_HEADER"), setting("SIGNOFF_NETLIST")
    try:
        vdd = float(setting("SIGNOFF_VDD"))
    except ValueError:
        raise TrimError(f"SIGNOFF_VDD = {os.environ['SIGNOFF_VDD']} is not a number") from None

    # deck
    try:
        text = Path(bench).read_text()
    except OSError as error:
        raise TrimError(f"the trim bench cannot be read: {error}") from None
    body = body_of(text, ROOT, os.environ.get("PDK_ROOT"))
    levels = levels_of(body)
    deck = folder / "trim.sp"
    deck.write_text(deck_text(header, netlist, body))

    # search
    with Session(deck, folder / "trim.log", folder, vdd) as session:
        trim = search(lambda code: evaluate(code, session.held(code), levels))
    write_steps(folder / "trim_steps.csv", trim)
    return trim


def main(argv):
    bench = argv[0] if argv else BENCH
    try:
        trim = run(bench)
    except TrimError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    for name, value in figures(trim).items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
