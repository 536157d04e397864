import sys

from measure.waves import MeasureError, post, read_log, read_measure

PERIOD = 40e-9
LEVELS = ("zero", "low", "high")


def level(text, name):
    """Charge diverted into vdump over the span, beyond one branch's steady current, and one window's charge.

    ngspice gives a current out of a source into the circuit as negative."""
    dump, span = read_measure(text, f"q_dump_{name}")
    if span is None or span[1] <= span[0]:
        raise MeasureError(f"q_dump_{name} has no span")
    steady = [-read_measure(text, f"i_{kind}_{name}_{half}")[0] for kind in ("dump", "source") for half in ("first", "second")]
    dump_current = (steady[0] + steady[1]) / 2
    source_current = (steady[2] + steady[3]) / 2
    excess = -dump - dump_current * (span[1] - span[0])
    handovers = round((span[1] - span[0]) / PERIOD)
    window = (source_current - dump_current) * PERIOD
    return excess, handovers, window


def handover_error(text, name):
    """Charge diverted at each handover, in percent of one integrator's charge in a period.

    The zero-input run takes out injection and offset, which are pedestals."""
    excess, handovers, window = level(text, name)
    excess_zero, handovers_zero, window_zero = level(text, "zero")
    if handovers != handovers_zero or handovers < 1:
        raise MeasureError(f"the {name} and zero spans hold {handovers} and {handovers_zero} handovers")
    signal = window - window_zero
    if signal <= 0:
        raise MeasureError(f"the {name} level drew no charge from the source")
    return 100 * (excess - excess_zero) / handovers / signal


def analyse(text):
    low, high = handover_error(text, "low"), handover_error(text, "high")
    return {"error_low_pct": low, "error_high_pct": high, "error_pct": max(abs(low), abs(high))}


def main():
    return post("handover", lambda folder: analyse(read_log(folder)))


if __name__ == "__main__":
    sys.exit(main())
