import pytest

from measure import ota
from measure.waves import MeasureError


def log(levels=(0.55, 1.05), outputs=(1.0, 1.0), inputs=(1e-3, 1e-3)):
    """The lines the gain bench echoes, for both output levels."""
    lines = []
    for point, level, output, difference in zip(ota.POINTS, levels, outputs, inputs):
        lines += [f"out_{point}_v = {level}", f"output_{point}_v = {output}", f"input_{point}_v = {difference}"]
    return "\n".join(lines) + "\n"


def test_thousand_to_one_is_sixty_db():
    figures = ota.analyse(log(outputs=(1.0, 0.5), inputs=(1e-3, 5e-5)))
    assert figures["gain_quiescent_db"] == pytest.approx(60.0, abs=1e-9)
    assert figures["gain_peak_db"] == pytest.approx(80.0, abs=1e-9)


@pytest.mark.parametrize("low", [0, 1])
def test_lower_gain_is_taken_in_either_order(low):
    inputs = [1e-4, 1e-4]
    inputs[low] = 1e-3
    figures = ota.analyse(log(inputs=tuple(inputs)))
    assert figures["gain_db"] == pytest.approx(60.0, abs=1e-9)


def test_output_off_its_level_fails():
    with pytest.raises(MeasureError, match="peak output"):
        ota.analyse(log(levels=(0.55, 0.56)))


def test_zero_input_amplitude_fails():
    with pytest.raises(MeasureError, match="not both positive"):
        ota.analyse(log(inputs=(1e-3, 0.0)))


def test_missing_line_fails():
    text = log().replace("input_peak_v", "input_peak")
    with pytest.raises(MeasureError, match="printed 0 times"):
        ota.analyse(text)


def test_garbled_value_fails():
    with pytest.raises(MeasureError, match="not a number"):
        ota.analyse(log().replace("output_quiescent_v = 1.0", "output_quiescent_v = 1.0.0"))


def test_missing_log_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert ota.main() == 1
    assert "run.log is missing" in capsys.readouterr().err
