import math
from pathlib import Path

import numpy as np
import pytest

from model import ModelError
from model import noise, signal
from model.errors import load
from model.noise import Conditions
from model.signal import Pulse

CASE = Path(__file__).parent / "cases" / "model_plausible.json"


def test_hold_ktc_at_300_k_and_1_pf():
    assert noise.hold_ktc(1e-12) * 1e6 == pytest.approx(64.4, abs=0.05)


def test_quantisation_is_a_step_over_root_twelve():
    assert noise.quantisation(12, 1.0) == pytest.approx(1.0 / 4096 / math.sqrt(12), rel=1e-12)
    assert noise.quantisation(10, 2.0) * 1e6 == pytest.approx(563.8, abs=0.1)


def test_poisson_variance_is_the_count_times_one_photoelectron_squared():
    # 0.5 V full scale over the 2 MeVee reference pulse's first window, 6000 pe times F(0, 40 ns) = 0.912563
    assert noise.k_OUT() == pytest.approx(0.5 / (6000 * 0.912563), rel=1e-6)
    held = 1000 * noise.k_OUT()
    assert noise.poisson(held, spread=0.0) == pytest.approx(math.sqrt(1000) * noise.k_OUT(), rel=1e-12)
    assert noise.poisson(held, spread=0.5) == pytest.approx(math.sqrt(1000 * 1.25) * noise.k_OUT(), rel=1e-12)
    assert noise.poisson(-held, spread=0.0) == pytest.approx(noise.poisson(held, spread=0.0))


def test_resistor_term_is_the_sheets_4_kt_over_c_times_t_over_tau():
    # 4 kT/C * T/(R C) at 300 K, 4.15 pF, 1 kOhm, 40 ns
    assert noise.resistor() * 1e6 == pytest.approx(196.16, abs=0.02)
    assert noise.resistor(T=80e-9) == pytest.approx(math.sqrt(2) * noise.resistor(), rel=1e-12)


def test_ota_terms_from_a_white_density():
    sampled, continuous = noise.ota(3e-9, bandwidth_hz=1e8)
    # 3 nV/sqrt(Hz) over 100 MHz
    assert continuous * 1e6 == pytest.approx(30.0, rel=1e-9)
    # the sheet's 4 kT/C T/(R C) RN/R, where kT cancels: e sqrt(T)/(R C) = 3e-9 x 2e-4 / 4.15e-9
    assert sampled * 1e6 == pytest.approx(144.578, abs=0.001)


def test_ota_sweep_of_a_flat_density_gives_the_white_figures():
    frequency = np.linspace(1e6, 2.6e7, 101)
    sampled, continuous = noise.ota(np.full(101, 4e-9), frequency_hz=frequency)
    # 4 nV/sqrt(Hz) over the 25 MHz the sweep spans
    assert continuous * 1e6 == pytest.approx(20.0, rel=1e-9)
    # 4e-9 x 2e-4 / 4.15e-9, as for a white density
    assert sampled * 1e6 == pytest.approx(192.771, abs=0.001)


def test_ota_sweep_takes_the_power_of_each_part_of_its_band():
    frequency = np.array([0.0, 5e7, 5e7 + 1.0, 1e8])
    density = np.array([2e-9, 2e-9, 4e-9, 4e-9])
    _, continuous = noise.ota(density, frequency_hz=frequency)
    assert continuous == pytest.approx(math.sqrt(4e-18 * 5e7 + 16e-18 * 5e7), rel=1e-6)


def test_jitter_follows_the_slope_of_the_window_edges():
    pulse = Pulse(A=(1.0,), tau_F=(10e-9,), tau_R=(1e-9,))
    scale = 0.2
    start, width = 5e-9, 40e-9
    step = 1e-12
    slope_start = scale * (pulse.F(start + step, start + width + step)
                           - pulse.F(start - step, start + width - step)) / (2 * step)
    slope_width = scale * (pulse.F(start, start + width + step) - pulse.F(start, start + width - step)) / (2 * step)
    assert noise.jitter(pulse, scale, start, width, 1e-10, 0.0) == pytest.approx(abs(slope_start) * 1e-10, rel=1e-5)
    assert noise.jitter(pulse, scale, start, width, 0.0, 1e-10) == pytest.approx(abs(slope_width) * 1e-10, rel=1e-5)
    # by hand: a later window loses f(5 ns) at its start and gains f(45 ns) at its end
    assert abs(slope_start) == pytest.approx(scale * abs(pulse.f(start) - pulse.f(start + width)), rel=1e-5)


def test_budget_adds_its_terms_in_quadrature():
    conditions = Conditions.from_dict(load(CASE)["noise"])
    terms = noise.budget(conditions, 0.5, 80e-9)
    assert set(terms) == {"poisson", "jitter", "resistor", "ota_sampled", "ota_continuous", "hold_ktc",
                          "follower", "quantisation", "total"}
    # 91.318 uV a photoelectron, 1500 pe times F(80 ns, 120 ns) = 0.0134208, 1.16 for the spread
    assert terms["poisson"] == pytest.approx(441.286, abs=0.01)
    # 1500 pe x 91.318 uV x hypot(20 ps x (f(80 ns) - f(120 ns)), 10 ps x f(120 ns)), f = 4.83600e8 and 2.34051e8 /s
    assert terms["jitter"] == pytest.approx(0.75509, abs=1e-4)
    assert terms["resistor"] == pytest.approx(196.16, abs=0.01)
    # 3e-9 x 2e-4 / 4.15e-9 and 3e-9 x sqrt(3.5e8)
    assert terms["ota_sampled"] == pytest.approx(144.578, abs=0.001)
    assert terms["ota_continuous"] == pytest.approx(56.125, abs=0.001)
    assert terms["hold_ktc"] == pytest.approx(64.36, abs=0.01)
    assert terms["quantisation"] == pytest.approx(1e6 / 4096 / math.sqrt(12) / 0.8, rel=1e-9)
    assert terms["follower"] == pytest.approx(62.5, rel=1e-9)
    # the eight figures above summed in quadrature by hand
    assert terms["total"] == pytest.approx(522.566, abs=0.01)


def test_budget_without_signal_has_no_poisson_or_jitter():
    conditions = Conditions.from_dict(load(CASE)["noise"])
    terms = noise.budget(conditions, 0.0, 0.0)
    assert terms["poisson"] == 0.0
    assert terms["jitter"] == 0.0
    # 196.16, 144.58, 56.12, 64.36, 62.50 and 88.10 uV in quadrature
    assert terms["total"] == pytest.approx(279.90, abs=0.01)


@pytest.mark.parametrize("capacitance", [-1e-12, 0.0, np.nan])
def test_bad_capacitance_fails(capacitance):
    with pytest.raises(ModelError):
        noise.hold_ktc(capacitance)
    with pytest.raises(ModelError):
        noise.resistor(C_INT=capacitance)


@pytest.mark.parametrize("bits", [-12, 0, 12.5, "12", None, True])
def test_bad_bits_fail(bits):
    with pytest.raises(ModelError):
        noise.quantisation(bits, 1.0)


def test_bad_range_fails():
    with pytest.raises(ModelError):
        noise.quantisation(12, -1.0)


@pytest.mark.parametrize("arguments", [
    {"density": 3e-9},
    {"density": 3e-9, "bandwidth_hz": 1e8, "frequency_hz": [0.0, 1e8]},
    {"density": np.nan, "bandwidth_hz": 1e8},
    {"density": -3e-9, "bandwidth_hz": 1e8},
    {"density": 3e-9, "bandwidth_hz": -1e8},
    {"density": [3e-9, 3e-9], "frequency_hz": [0.0, 1e7, 1e8]},
    {"density": [3e-9, 3e-9, 3e-9], "frequency_hz": [0.0, 1e8, 1e7]},
    {"density": [3e-9, 3e-9], "bandwidth_hz": 1e8},
])
def test_garbled_ota_density_fails(arguments):
    with pytest.raises(ModelError):
        noise.ota(**arguments)


def test_window_before_the_pulse_fails_the_jitter_term():
    with pytest.raises(ModelError):
        noise.jitter(signal.REFERENCE, 0.2, -1e-9, 40e-9, 1e-10, 1e-10)


def test_garbled_conditions_fail():
    with pytest.raises(ModelError):
        Conditions.from_dict({"density": 3e-9})
