import numpy as np
import pytest

from measure.waves import MeasureError, read_rows, read_table


def write(path, header, rows):
    path.write_text(header + "\n" + "\n".join(" ".join(f"{x:.9e}" for x in row) for row in rows) + "\n")


def test_repeated_time_point_keeps_its_later_solution(tmp_path):
    rows = [(0.0, 0.1), (1e-9, 0.2), (2e-9, 0.3), (2e-9, 0.7), (3e-9, 0.4)]
    write(tmp_path / "run.dat", "time v(out)", rows)
    table = read_table(tmp_path / "run.dat", ["v(out)"])
    assert np.array_equal(table["time"], [0.0, 1e-9, 2e-9, 3e-9])
    assert np.array_equal(table["v(out)"], [0.1, 0.2, 0.7, 0.4])


def test_time_that_falls_back_fails(tmp_path):
    write(tmp_path / "run.dat", "time v(out)", [(0.0, 0.1), (2e-9, 0.2), (1e-9, 0.3)])
    with pytest.raises(MeasureError, match="does not rise"):
        read_table(tmp_path / "run.dat", ["v(out)"])


def test_repeated_frequency_fails(tmp_path):
    write(tmp_path / "loop.dat", "frequency gain", [(1e3, 1.0), (1e4, 0.9), (1e4, 0.8)])
    with pytest.raises(MeasureError, match="does not rise"):
        read_rows(tmp_path / "loop.dat", "frequency")
