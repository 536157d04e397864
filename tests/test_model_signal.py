import math

import numpy as np
import pytest

from model import ModelError
from model import signal
from model.signal import GAMMA, NEUTRON, REFERENCE, Pulse

ONE = Pulse(A=(1.0,), tau_F=(10e-9,), tau_R=(1e-9,))


def by_hand(t1, t2, tau_F=10e-9, tau_R=1e-9):
    """F of one exponential, written out."""
    fall = tau_F * (math.exp(-t1 / tau_F) - math.exp(-t2 / tau_F))
    rise = tau_R * (math.exp(-t1 / tau_R) - math.exp(-t2 / tau_R))
    return (fall - rise) / (tau_F - tau_R)


def test_one_exponential_matches_the_hand_formula():
    assert float(ONE.F(5e-9, 25e-9)) == pytest.approx(0.581969, rel=1e-5)
    assert float(ONE.F(5e-9, 25e-9)) == pytest.approx(by_hand(5e-9, 25e-9), rel=1e-12)
    assert float(ONE.F(40e-9, 80e-9)) == pytest.approx(by_hand(40e-9, 80e-9), rel=1e-12)


def test_window_before_the_pulse_holds_nothing():
    assert float(ONE.F(-30e-9, -1e-9)) == 0.0
    assert float(ONE.F(-30e-9, 25e-9)) == pytest.approx(by_hand(0.0, 25e-9), rel=1e-12)


@pytest.mark.parametrize("pulse", [ONE, REFERENCE, GAMMA, NEUTRON])
def test_whole_pulse_integrates_to_one(pulse):
    assert float(pulse.F(0.0, np.inf)) == pytest.approx(1.0, abs=1e-12)


def test_closed_form_agrees_with_the_integral_of_f():
    time = np.linspace(0.0, 40e-9, 400001)
    assert float(REFERENCE.F(0.0, 40e-9)) == pytest.approx(np.trapezoid(REFERENCE.f(time), time), rel=1e-7)
    assert float(NEUTRON.F(40e-9, 80e-9)) == pytest.approx(
        np.trapezoid(NEUTRON.f(time + 40e-9), time + 40e-9), rel=1e-7)


def test_reference_peak_is_the_benches_normalisation():
    assert REFERENCE.peak() == pytest.approx(0.142364e9, rel=1e-5)


def test_neutron_keeps_more_of_its_light_in_the_tail():
    assert float(NEUTRON.F(40e-9, np.inf)) > 2 * float(GAMMA.F(40e-9, np.inf))


def test_energy_conversion_of_the_sheet():
    assert signal.LY == pytest.approx(15000.0)
    assert signal.kcn == pytest.approx(3000.0)
    assert signal.photoelectrons(0.5) == pytest.approx(1500.0)


def test_drive_charge_goes_through_half_the_source_network():
    # 0.3 V through 50 Ohm into 500 Ohm, half of it in each 1 kOhm resistor
    peak_time = math.log(10.0) * 10e-9 * 1e-9 / 9e-9
    peak = (math.exp(-peak_time / 10e-9) - math.exp(-peak_time / 1e-9)) / 9e-9
    charge = signal.window_charges(ONE, [0.0, 5e-9, 25e-9], drive_v=0.3)
    assert ONE.peak() == pytest.approx(peak, rel=1e-8)
    assert charge[1] == pytest.approx(0.3 / 1100.0 / peak * by_hand(5e-9, 25e-9), rel=1e-7)
    assert np.all(charge > 0)


def test_full_scale_energy_fills_full_scale():
    charges = signal.window_charges(REFERENCE, [0.0, 40e-9, 80e-9], energy_mev=signal.E_max)
    assert charges[0] == pytest.approx(0.5 * 4.15e-12, rel=1e-9)
    quarter = signal.window_charges(REFERENCE, [0.0, 40e-9, 80e-9], energy_mev=signal.E_max / 4)
    assert quarter == pytest.approx(charges / 4, rel=1e-12)


def test_energy_and_drive_agree_on_the_reference_pulse():
    # 0.5 V x 4.15 pF x 1100 Ohm x 0.142364e9 /s over F(0, 40 ns) = 0.912563
    assert signal.V_IN_max == pytest.approx(0.356080, rel=1e-5)
    # 0.5 V on 4.15 pF, then times F(40 ns, 80 ns) / F(0, 40 ns) = 0.0324893 / 0.912563
    full_scale = [2.075e-12, 7.38747e-14]
    edges = [0.0, 40e-9, 80e-9]
    assert signal.window_charges(REFERENCE, edges, energy_mev=signal.E_max) == pytest.approx(full_scale, rel=1e-5)
    assert signal.window_charges(REFERENCE, edges, drive_v=0.356080) == pytest.approx(full_scale, rel=1e-5)


def test_edge_currents_follow_f():
    currents = signal.edge_currents(ONE, [0.0, 2e-9, 40e-9], drive_v=0.3)
    assert currents[0] == 0.0
    assert currents[1] == pytest.approx(0.3 / 1100.0 * float(ONE.f(2e-9)) / ONE.peak(), rel=1e-9)


def test_batches_of_events_broadcast():
    edges = np.array([[0.0, 40e-9, 80e-9], [10e-9, 50e-9, 90e-9]])
    charges = signal.window_charges(GAMMA, edges, energy_mev=np.array([0.5, 1.0]))
    assert charges.shape == (2, 2)
    assert charges[1, 1] == pytest.approx(
        float(signal.window_charges(GAMMA, edges[1], energy_mev=1.0)[1]), rel=1e-12)


@pytest.mark.parametrize("edges", [[0.0, np.nan, 80e-9], [0.0, 80e-9, 40e-9], [0.0], [0.0, 0.0]])
def test_garbled_windows_fail(edges):
    with pytest.raises(ModelError):
        signal.window_charges(GAMMA, edges, energy_mev=0.5)


@pytest.mark.parametrize("amount", [{}, {"drive_v": 0.3, "energy_mev": 0.5}, {"energy_mev": -0.5},
                                    {"drive_v": np.nan}, {"energy_mev": "half"}])
def test_missing_or_garbled_amount_fails(amount):
    with pytest.raises(ModelError):
        signal.window_charges(GAMMA, [0.0, 40e-9], **amount)


@pytest.mark.parametrize("constants", [
    {"A": (1.0, 0.5), "tau_F": (10e-9,), "tau_R": (1e-9,)},
    {"A": (1.0,), "tau_F": (-10e-9,), "tau_R": (1e-9,)},
    {"A": (1.0,), "tau_F": (1e-9,), "tau_R": (1e-9,)},
    {"A": (-1.0,), "tau_F": (10e-9,), "tau_R": (1e-9,)},
    {"A": (np.nan,), "tau_F": (10e-9,), "tau_R": (1e-9,)},
])
def test_garbled_pulse_fails(constants):
    with pytest.raises(ModelError):
        Pulse(**constants)


def test_nan_time_fails():
    with pytest.raises(ModelError):
        REFERENCE.f([0.0, np.nan])
