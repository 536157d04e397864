import numpy as np
import pytest

from measure import loop
from measure.waves import MeasureError

FREQUENCY = np.logspace(5, np.log10(5e9), 400)


def two_pole(gain, first, second, third=None):
    s = 1j * FREQUENCY
    value = gain / ((1 + s / first) * (1 + s / second))
    return value / (1 + s / third) if third else value


def probe_runs(loop_gain, seed=1):
    """Probe responses of a loop whose Tian loop gain is loop_gain, with every term of the formula in play."""
    random = np.random.default_rng(seed)
    v1 = 0.3 + 0.1j * random.random(FREQUENCY.size)
    i1 = 0.02 + 0.01j * random.random(FREQUENCY.size)
    i2 = 0.4 - 0.2j * random.random(FREQUENCY.size)
    target = loop_gain / (1 + loop_gain)
    v2 = ((target - v1 - i2) / 2 + v1 * i2) / i1
    return {"voltage": (FREQUENCY, {"v(out_a)": v1, "i(vprobe)": i1}), "current": (FREQUENCY, {"v(out_a)": v2, "i(vprobe)": i2})}


def exact_margin(loop_gain):
    gain = np.abs(loop_gain)
    index = np.argmax(gain < 1)
    share = (0 - 20 * np.log10(gain[index - 1])) / (20 * np.log10(gain[index]) - 20 * np.log10(gain[index - 1]))
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    return 180 + phase[index - 1] + share * (phase[index] - phase[index - 1])


def test_tian_formula_returns_the_loop_gain():
    wanted = two_pole(1e3, 1e5, 3e8)
    runs = probe_runs(wanted)
    voltage, current = runs["voltage"][1], runs["current"][1]
    found = loop.tian([voltage[name] for name in loop.PROBE], [current[name] for name in loop.PROBE])
    assert np.allclose(found, wanted, rtol=1e-9)


def test_single_pole_has_ninety_degrees():
    s = 1j * FREQUENCY
    figures = loop.margins(FREQUENCY, 1e3 / (1 + s / 1e5))
    assert figures["pm_deg"] == pytest.approx(90, abs=0.1)
    assert figures["ugf_mhz"] == pytest.approx(100, rel=0.01)
    assert "gain_margin_db" not in figures


def test_two_poles_give_their_margin():
    wanted = two_pole(1e3, 1e5, 1e8)
    figures = loop.margins(FREQUENCY, wanted)
    # the second pole at the crossover leaves about 52 degrees
    assert figures["pm_deg"] == pytest.approx(exact_margin(wanted), abs=0.05)
    assert 50 < figures["pm_deg"] < 54


def test_three_poles_give_a_gain_margin():
    figures = loop.margins(FREQUENCY, two_pole(1e3, 1e5, 3e8, 1e9))
    assert figures["gain_margin_db"] > 0


@pytest.mark.parametrize("worse", loop.POINTS)
def test_worst_point_is_taken_in_either_order(worse):
    runs = {point: probe_runs(two_pole(1e3, 1e5, 1e8 if point == worse else 1e9)) for point in loop.POINTS}
    figures = loop.analyse(runs)
    assert figures["pm_deg"] == figures[f"pm_{worse}_deg"]
    assert figures["pm_deg"] < figures[f"pm_{[p for p in loop.POINTS if p != worse][0]}_deg"] - 20


def test_loop_that_never_reaches_unity_fails():
    with pytest.raises(MeasureError, match="never falls through 0 dB"):
        loop.margins(FREQUENCY, two_pole(1e9, 1e5, 1e12))


def write(path, vectors):
    names = list(vectors)
    rows = np.column_stack([FREQUENCY] + [part for name in names for part in (vectors[name].real, vectors[name].imag)])
    header = "frequency " + " ".join(f"{name} {name}" for name in names)
    path.write_text(header + "\n" + "\n".join(" ".join(f"{x:.9e}" for x in row) for row in rows) + "\n")


def test_files_are_read_as_complex(tmp_path):
    runs = probe_runs(two_pole(1e3, 1e5, 1e8))
    for point in loop.POINTS:
        for injection in ("voltage", "current"):
            write(tmp_path / f"loop_{point}_{injection}.dat", runs[injection][1])
    read = loop.read_all(tmp_path)
    assert np.allclose(read["peak"]["current"][1]["v(out_a)"], runs["current"][1]["v(out_a)"], rtol=1e-8)


def test_missing_imaginary_column_fails(tmp_path):
    (tmp_path / "x.dat").write_text("frequency v(out_a) i(vprobe) i(vprobe)\n1e5 1 0.1 0\n1e6 1 0.1 0\n")
    with pytest.raises(MeasureError, match="real and imaginary columns of v\\(out_a\\)"):
        loop.read_complex(tmp_path / "x.dat", loop.PROBE)


def test_garbled_file_fails(tmp_path):
    (tmp_path / "x.dat").write_text("frequency v(out_a) v(out_a) i(vprobe) i(vprobe)\n1e5 1 0 0.1 zero\n1e6 1 0 0.1 0\n")
    with pytest.raises(MeasureError, match="not numbers"):
        loop.read_complex(tmp_path / "x.dat", loop.PROBE)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        loop.read_all(tmp_path)
