import dataclasses

PERIOD = 40e-9
FIRST_EDGE = 10e-9          # first sel source edge; A integrates from 10 + 80 m ns
PULSE_DELAY = 3e-9          # pulse start after its first window's sel source edge
FIRST_ACQUISITION = 90e-9   # after one warm-up window on each integrator
ACQUISITIONS = 4
DIGITIZER_LEAD = 39e-9      # the digitizer takes out 39 ns after rd rises
FINE_MARGIN = 5e-9          # around the first pulse's window at the 0.1 ns step


@dataclasses.dataclass(frozen=True)
class Read:
    window: int         # window of the pulse, counted from the one it arrives in
    cell: int           # 0 holds windows of A, 1 windows of B
    window_start: float
    sampled: float      # the cell's strobe falls
    reset: float        # rdrst rises; it falls 20 ns later
    strobe: float       # rd rises; it falls 40 ns later
    instant: float      # the digitizer samples out


@dataclasses.dataclass(frozen=True)
class Schedule:
    pulses: tuple
    reads: tuple
    end: float


def a_window_at_or_after(time):
    """The first start of an A window at or after time."""
    step = 2 * PERIOD
    count = max(0, -(-(time - FIRST_EDGE) // step))
    start = FIRST_EDGE + count * step
    while start < time - 1e-15:
        start += step
    return start


def proof_schedule():
    """Four acquisitions on two cells, each catching the next two windows of its pulse.

    Acquisition j fires the proof pulse at an A window's start and holds its
    windows 2 j (A, cell 0) and 2 j + 1 (B, cell 1); they are read oldest
    first, a bus reset and a read strobe each, as the sequencer reads. The
    next pulse comes once this one's held windows are closed and early
    enough that its own cells track only after the reads.
    """
    pulses, reads = [], []
    start = FIRST_ACQUISITION
    for j in range(ACQUISITIONS):
        pulses.append(start + PULSE_DELAY)
        a_start = start + 2 * j * PERIOD
        first_read = a_start + 3 * PERIOD
        for cell in range(2):
            window_start = a_start + cell * PERIOD
            reset = first_read + 2 * cell * PERIOD
            reads.append(Read(window=2 * j + cell, cell=cell, window_start=window_start,
                              sampled=window_start + 1.5 * PERIOD, reset=reset,
                              strobe=reset + PERIOD, instant=reset + PERIOD + DIGITIZER_LEAD))
        reads_end = first_read + 4 * PERIOD
        start = a_window_at_or_after(max(a_start + 2 * PERIOD, reads_end - 2 * (j + 1) * PERIOD - PERIOD))
    return Schedule(pulses=tuple(pulses), reads=tuple(reads), end=reads[-1].instant + 2e-9)


def pwl(pulses_on_off, vdd_name="{vdd}", edge=0.3e-9):
    """A PWL text of pulses given as (on, off) pairs, from 0 and back to 0."""
    points = ["0 0"]
    for on, off in pulses_on_off:
        points += [f"{on * 1e9:.6g}n 0", f"{(on + edge) * 1e9:.6g}n {vdd_name}",
                   f"{off * 1e9:.6g}n {vdd_name}", f"{(off + edge) * 1e9:.6g}n 0"]
    return "pwl(" + " ".join(points) + ")"


def control_lines(schedule):
    """The sources of the cells' strobes, the bus reset, the read strobes and the pulses, and the run."""
    lines = []
    for cell in range(2):
        tracks = [(read.window_start + PERIOD, read.sampled) for read in schedule.reads if read.cell == cell]
        lines.append(f"Vsmp{cell} smp{cell}_source 0 {pwl(tracks)}")
    resets = [(read.reset, read.reset + PERIOD / 2) for read in schedule.reads]
    lines.append(f"Vrdrst rdrst_source 0 {pwl(resets)}")
    for cell in range(2):
        strobes = [(read.strobe, read.strobe + PERIOD) for read in schedule.reads if read.cell == cell]
        lines.append(f"Vrd{cell} rd{cell}_source 0 {pwl(strobes)}")
    arrivals = " + ".join(f"arrival(time, {start * 1e9:.6g}n)" for start in schedule.pulses)
    lines.append(f"Bpulses pulse_sum 0 V = {arrivals}")
    return lines + run_lines(schedule)


def run_lines(schedule):
    """The transient run and the measures, in a control block.

    The window that holds the first pulse's rise runs at a 0.1 ns maximum
    step: on the steps of up to 0.5 ns that the truncation error allowed
    there, the circuit took that window's charge 0.6 % high at ff_hot.
    Elsewhere the truncation error sets the step, up to a fiftieth of the
    run.
    """
    first = min(schedule.reads, key=lambda read: read.window)
    fine_start = (first.window_start - FINE_MARGIN) * 1e9
    fine_end = (first.window_start + PERIOD + FINE_MARGIN) * 1e9
    lines = [f".tran 0.1n {schedule.end * 1e9:.6g}n", ".control",

             # coarse to the first window
             "set nostepsizelimit", f"stop when time > {fine_start:.6g}n", "run", "delete all",

             # first window at 0.1 ns
             "unset nostepsizelimit", f"stop when time > {fine_end:.6g}n", "resume", "delete all",

             # coarse to the end
             "set nostepsizelimit", "resume",

             # measures
             "meas tran drive_peak find v(full_pulse) at=5n"]
    for read in schedule.reads:
        lines.append(f"meas tran read{read.window} find v(out) at={read.instant * 1e9:.6g}n")
    return lines + ["quit", ".endc"]
