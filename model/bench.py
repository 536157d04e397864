import dataclasses
import json
import os
import re
import sys
from pathlib import Path

import numpy as np

from measure.noise import NoiseError, rms, spectrum
from model import ModelError
from model.blocks import FULL_SCALE, PERIOD, integrator_parameters, read_parameters
from model.discrimination import D, bias, populations, trigger_sample
from model.errors import CELLS, Cell, Integrator, Nonlinearity, Parameters, readings, sequence_waits
from model.ngspice import ROOT, body_of, simulate
from model.noise import Conditions
from model.schedule import control_lines, proof_schedule
from model.signal import GAMMA, NEUTRON, PERIOD_S, REFERENCE, window_charges

BENCHES = ROOT / "benches"
PULSE_PEAK = 0.8                 # pulse_peak of benches/model_proof.sp
OTA_WHITE_BAND = (2e6, 20e6)     # where the OTA's input-referred density is flat

# DIGITIZER AND TIMING
# The specification names no digitizer, so the model takes the 12-bit
# converter of PSD Chip Calculations over 1 V at out, and the jitter of a
# clean 25 MHz clock and CFD (assumed values).
DIGITIZER_BITS = 12
DIGITIZER_RANGE_V = 1.0
JITTER_START_S = 20e-12
JITTER_WIDTH_S = 10e-12

# DISCRIMINATION
# D with three early samples, on a 500 keVee neutron whose pulse starts as
# its window opens, with the sequencer's k pin at 7.
EARLY = 3
STOP = 7
REFERENCE_ENERGY_MEV = 0.5


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise ModelError(f"{name} is not set")
    return value


def measure_names(body):
    """Names of a deck's transient measures, as cards or as commands of its control block."""
    return re.findall(r"^\.?meas[ \t]+tran[ \t]+(\w+)", body, re.MULTILINE | re.IGNORECASE)


def parameters_of(integrators, read_path, waits):
    """The model's held-sample errors from the two block runs.

    The block runs count charge at the source, which both input resistors
    share evenly, so the gain per charge in the active resistor is twice it.
    The read path is measured on one cell; the eight are the same circuit.
    """
    residual = np.array(read_path.residual) / read_path.gain
    straight = Nonlinearity(np.array(read_path.swing), residual)
    sides = {}
    for side, gain, pedestal in (("a", integrators.gain_a, integrators.pedestal_a),
                                 ("b", integrators.gain_b, integrators.pedestal_b)):
        sides[side] = Integrator(2 * gain * 1e-12, pedestal, integrators.pole_s, straight)
    offset = read_path.offset - read_path.gain * read_path.base
    cells = [Cell(read_path.gain, offset) for _ in range(CELLS)]
    return Parameters(sides, cells, integrators.handover_loss_s, read_path.droop_v_per_s,
                      read_wait_s=np.asarray(waits))


def proof_prediction(integrators, parameters, schedule, drive_peak):
    """The model's readings of the reduced deck's eight windows, oldest first."""
    reads = sorted(schedule.reads, key=lambda read: read.window)
    starts = np.array([read.window_start for read in reads]) + integrators.steering_delay_s
    edges = np.append(starts, starts[-1] + PERIOD)
    peak = REFERENCE.peak()

    # charges in the active resistor, half the source's
    share = integrators.conductance / 2 * PULSE_PEAK * drive_peak / peak
    charges = np.zeros(CELLS)
    currents = np.zeros(CELLS + 1)
    for arrival in schedule.pulses:
        charges += share * REFERENCE.F(starts - arrival, starts + PERIOD - arrival)
        currents += share * REFERENCE.f(edges - arrival)
    cells = np.array([read.cell for read in reads])
    return readings(parameters, charges, np.arange(CELLS), currents), cells


def noise_conditions(folder, integrators, read_path, temperature_c):
    """Noise inputs of the model from the noise deck's spectra."""
    try:
        frequency, _, density = spectrum(Path(folder) / "noise_ota.dat", columns=3)
        follower_frequency, follower_out = spectrum(Path(folder) / "noise_follower.dat")
    except NoiseError as error:
        raise ModelError(str(error)) from None
    flat = (frequency >= OTA_WHITE_BAND[0]) & (frequency <= OTA_WHITE_BAND[1])
    if not np.any(flat):
        raise ModelError("the OTA's noise sweep misses its flat band")

    # A single pole's noise bandwidth is 1 / (4 tau).
    return Conditions(density_v_per_rthz=float(np.median(density[flat])),
                      bandwidth_hz=1 / (4 * integrators.pole_s),
                      follower_v=rms(follower_frequency, follower_out), bits=DIGITIZER_BITS,
                      range_v=DIGITIZER_RANGE_V, read_gain=read_path.gain, sigma_Ti_s=JITTER_START_S,
                      sigma_T_s=JITTER_WIDTH_S, temperature_k=temperature_c + 273.15)


def separation():
    """D of the reference neutron less that of a gamma of the same energy, true window charges."""
    c = trigger_sample(STOP)
    edges = (np.arange(CELLS + 1) - c) * PERIOD_S
    neutron = window_charges(NEUTRON, edges, energy_mev=REFERENCE_ENERGY_MEV)
    gamma = window_charges(GAMMA, edges, energy_mev=REFERENCE_ENERGY_MEV)
    return float(D(neutron, c, EARLY) - D(gamma, c, EARLY))


def record(path, parameters, conditions):
    """The run's model inputs, in the form errors.load reads, for the datasheet's plots."""
    errors = {
        "integrators": {side: {"gain_v_per_pc": item.gain_v_per_pc, "pedestal_v": item.pedestal_v,
                               "pole_s": item.pole_s,
                               "nonlinearity": {"level_v": list(map(float, item.nonlinearity.level_v)),
                                                "residual_v": list(map(float, item.nonlinearity.residual_v))}}
                        for side, item in parameters.integrators.items()},
        "cells": [{"read_gain": cell.read_gain, "read_offset_v": cell.read_offset_v} for cell in parameters.cells],
        "handover_loss_s": parameters.handover_loss_s,
        "droop_v_per_s": parameters.droop_v_per_s,
    }
    path.write_text(json.dumps({"errors": errors, "noise": dataclasses.asdict(conditions)}, indent=1) + "\n")


def run(proof=True):
    """The block runs, then with proof the reduced proof deck against the model."""
    folder = Path(setting("SIGNOFF_DIR"))
    header, netlist = setting("SIGNOFF_HEADER"), setting("SIGNOFF_NETLIST")
    temperature = float(setting("SIGNOFF_TEMP"))
    pdk_root = os.environ.get("PDK_ROOT")

    # block runs and the proof pulse on transistors
    # One deck at a time, since signoff gives each bench one core. Decks run
    # side by side took twice the processor time each.
    schedule = proof_schedule()
    decks = {
        "integrator": body_of(BENCHES / "model_integrator.sp", pdk_root),
        "read": body_of(BENCHES / "model_read.sp", pdk_root),
    }
    if proof:
        decks["noise"] = body_of(BENCHES / "noise.sp", pdk_root)
        decks["proof"] = body_of(BENCHES / "model_proof.sp", pdk_root) + "\n" + "\n".join(control_lines(schedule))
    names = {name: measure_names(body) for name, body in decks.items()}
    if proof:
        names["noise"] = ["noise_done"]
    values = {name: simulate(folder, name, f"model {name} run", header, netlist, body, names[name])
              for name, body in decks.items()}

    integrators = integrator_parameters(values["integrator"])
    read_path = read_parameters(values["read"])
    chip = parameters_of(integrators, read_path, sequence_waits())
    found = {"integrators": integrators, "read_path": read_path}
    if not proof:
        found["d_bias"] = bias(chip, energy_mev=REFERENCE_ENERGY_MEV, stop=STOP, early=EARLY)
        found["separation"] = separation()
        return found
    conditions = found["conditions"] = noise_conditions(folder, integrators, read_path, temperature)

    # model of the reduced deck
    reads = sorted(schedule.reads, key=lambda read: read.window)
    measured = np.array([values["proof"][f"read{read.window}"] for read in reads])
    waits = [read.instant - read.sampled for read in reads]
    reduced = parameters_of(integrators, read_path, waits)
    predicted, _ = proof_prediction(integrators, reduced, schedule, values["proof"]["drive_peak"])
    found["error_pct"] = (measured - predicted) / read_path.gain / FULL_SCALE * 100

    # discrimination on the chip's own read-out sequence
    record(folder / "parameters.json", chip, conditions)
    found["fom"] = populations(chip, conditions, early=EARLY, stop=STOP)["fom"]
    return found


def main(arguments):
    if arguments not in ([], ["--discrimination"]):
        print("usage: python3 -m model.bench [--discrimination]", file=sys.stderr)
        return 2
    proof = not arguments
    try:
        found = run(proof)
    except (ModelError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    integrators, read_path = found["integrators"], found["read_path"]
    print(f"gain_a_v_per_pc = {integrators.gain_a * 1e-12:.6g}")
    print(f"gain_b_v_per_pc = {integrators.gain_b * 1e-12:.6g}")
    print(f"pedestal_a_v = {integrators.pedestal_a:.6g}")
    print(f"pedestal_b_v = {integrators.pedestal_b:.6g}")
    print(f"pole_ns = {integrators.pole_s * 1e9:.4g}")
    print(f"steering_delay_ns = {integrators.steering_delay_s * 1e9:.4g}")
    print(f"handover_loss_ps = {integrators.handover_loss_s * 1e12:.4g}")
    print(f"read_gain = {read_path.gain:.6g}")
    print(f"read_nonlinearity_mv = {max(abs(value) for value in read_path.residual) * 1e3:.4g}")
    if not proof:
        print(f"d_bias_pct_separation = {abs(found['d_bias']) / found['separation'] * 100:.4g}")
        return 0
    print(f"ota_density_nv = {found['conditions'].density_v_per_rthz * 1e9:.4g}")
    for window, error in enumerate(found["error_pct"]):
        print(f"window{window}_error_pct_fs = {error:.4g}")
    print(f"agreement_pct_fs = {np.max(np.abs(found['error_pct'])):.5g}")
    print(f"fom = {found['fom']:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
