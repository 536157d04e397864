import numpy as np

VDD = 1.8
PERIOD = 40e-9
FIRST_EDGE = 10.025e-9
STEP = 0.05e-9
CELLS = 8


class Subchannel:
    """Waveforms of an ideal sub-channel, as the benches save them, with known gains and pedestals."""

    def __init__(self, stops, current, pedestal=(0.70, 0.72), gain=(0.05e12, 0.051e12), periods=None):
        self.stops = stops
        self.pedestal, self.gain = pedestal, gain
        periods = periods or stops[-1] + 20
        self.time = np.arange(0, FIRST_EDGE + periods * PERIOD, STEP)
        self.edges = FIRST_EDGE + PERIOD * np.arange(periods)
        self.current = current(self.time)
        self.table = {"time": self.time}
        self.handover = self.edges + 1.025e-9
        self.reads = []
        self._clock()
        self._steering()
        self._cells()

    def level(self, condition):
        return np.where(condition, VDD, 0.0)

    def _phase(self):
        return np.floor((self.time - FIRST_EDGE) / PERIOD).astype(int)

    def _clock(self):
        phase = (self.time - FIRST_EDGE) % PERIOD
        self.table["v(clk)"] = self.level((self.time >= FIRST_EDGE) & (phase < PERIOD / 2))
        period = np.floor((self.time - FIRST_EDGE - 0.5e-9) / PERIOD).astype(int)
        self.table["v(sel)"] = self.level((period >= 0) & (period % 2 == 0))
        self.table["v(pmt)"] = 0.55 - 1.1 * self.current * 500
        self.table["v(in)"] = self.table["v(pmt)"] + 50 * self.current
        self.table["i(vsupply)"] = np.full_like(self.time, -2e-3)

    def _steering(self):
        a = np.floor((self.time - FIRST_EDGE - 1.0e-9) / PERIOD).astype(int)
        b = np.floor((self.time - FIRST_EDGE - 1.05e-9) / PERIOD).astype(int)
        self.table["v(xdut.xs.make_a)"] = self.level((a >= 0) & (a % 2 == 0))
        self.table["v(xdut.xs.make_b)"] = self.level((b < 0) | (b % 2 == 1))

    def window_charge(self, period):
        start, end = self.handover[period - 1], self.handover[period]
        inside = (self.time >= start) & (self.time <= end)
        fine = np.linspace(start, end, 4001)
        return np.trapezoid(np.interp(fine, self.time[inside], self.current[inside]), fine)

    def _cells(self):
        period = self._phase()
        first_half = ((self.time - FIRST_EDGE) % PERIOD) < PERIOD / 2
        reading = np.zeros_like(period, dtype=bool)
        for stop in self.stops:
            reading |= (period >= stop) & (period < stop + 2 * CELLS)
        for cell in range(CELLS):
            self.table[f"v(smp{cell})"] = self.level((period >= 1) & (period % CELLS == cell) & first_half & ~reading)
            self.table[f"v(rd{cell})"] = np.zeros_like(self.time)
        self.table["v(valid)"] = np.zeros_like(self.time)
        self.table["v(out)"] = np.full_like(self.time, 0.3)
        for stop in self.stops:
            held = {(stop - 1 - back) % CELLS: stop - 1 - back for back in range(CELLS)}
            for slot in range(CELLS):
                cell = (stop + slot) % CELLS
                tracked = held[cell]
                side = cell % 2
                value = self.pedestal[side] + self.gain[side] * self.window_charge(tracked)
                start = self.edges[stop + 2 * slot + 1]
                inside = (self.time >= start) & (self.time < start + PERIOD)
                late = (self.time >= start + PERIOD / 2) & (self.time < start + PERIOD)
                self.table[f"v(rd{cell})"][inside] = VDD
                self.table["v(valid)"][late] = VDD
                self.set_read(stop, slot, value)
                self.reads.append((stop, slot, cell, tracked, value))

    def set_read(self, stop, slot, value):
        """The output during the settled end of one read."""
        start = self.edges[stop + 2 * slot + 1]
        settled = (self.time >= start + 0.8 * PERIOD) & (self.time < start + PERIOD + 0.5e-9)
        self.table["v(out)"][settled] = value


def zero_level_then_pulse(stops, level=200e-6, peak=500e-6):
    """Zero input for the first four held windows of the first acquisition, a level for its last four, then a pulse."""
    level_start = FIRST_EDGE + (stops[0] - 4) * PERIOD + 3e-9
    level_end = FIRST_EDGE + stops[0] * PERIOD + 5e-9
    pulse_start = FIRST_EDGE + (stops[1] - 4) * PERIOD + 3e-9

    def current(time):
        on = (time >= level_start) & (time < level_end)
        x = np.maximum(time - pulse_start, 0) * 1e9
        shape = (0.82 / 2.6 * (np.exp(-x / 3.6) - np.exp(-x)) + 0.12 / 31 * (np.exp(-x / 32) - np.exp(-x))
                 + 0.06 / 269 * (np.exp(-x / 270) - np.exp(-x))) / 0.142364
        return np.where(on, level, 0.0) + peak * shape

    return current
