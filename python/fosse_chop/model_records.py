"""Records of the model too long for CI, from the fits that the model bench left per corner.

Mismatch draws move the per-side charge steps of the CDS switches and the chopper's per-side
disturbance. Each is taken as proportional to the channel charge of its NMOS, so its relative
sigma is the kit's V_T sigma of that device over a 0.25 V overdrive. The tone is set by the R
line's coupling onto the held outputs, which the kit draws no mismatch for.
"""

import argparse
import json
import sys
from pathlib import Path

import numpy as np

from . import model
from .waveform import MeasurementError

SEED = 1
DRAWS = 1000
OVERDRIVE = 0.25
# kit V_T sigma of sg13_lv_nmos is 3.9 mV um over sqrt(W L)
NMOS_VT_SIGMA = 3.9e-3
SWITCH_AREAS = {"reset": 2 * 0.5, "hold": 3 * 0.5, "chopper": 15 * 0.5}


def load(path):
    if not path.is_file():
        raise MeasurementError(f"{path}: no fit; run the model bench at that corner first")
    data = json.loads(path.read_text())
    return (model.Core(**data["core"]), model.Phases(**data["phases"]), model.Hold(**data["hold"]),
            data, np.array(data["noise_frequency"]), np.array(data["noise_density"]))


def relative_sigma(device):
    return NMOS_VT_SIGMA / np.sqrt(SWITCH_AREAS[device]) / OVERDRIVE


def figures(corner, fit):
    core, phases, hold, data, _, _ = fit
    values = data["figures"]
    print(f"{corner}: gain {values['model_gain_db']:.3f} dB, offset {values['model_offset_uv']:.2f} uV, "
          f"tone {values['model_tone_uv']:.2f} uV, noise {values['model_noise_nv']:.1f} nV/rtHz, "
          f"wake-up {values['model_wake_us']:.2f} us, hold factor {values['hold_factor']:.3f}")


def linearity(fit):
    core, phases, hold, _, _, _ = fit
    gain = model.gain(core, phases, hold)
    print("  input (mV)  held (mV)  aop - aon peak to peak (mV)")
    for level in np.arange(-5.0, 5.01, 0.5) * 1e-3:
        _, swing = model.waveform(core, phases, level)
        print(f"  {level * 1e3:10.1f} {gain * level * 1e3:10.3f} {np.ptp(swing) * 1e3:12.1f}")
    print("  the model is linear, so the held output is G times the input; the swing is for the headroom")


def mismatch(fit):
    core, phases, hold, data, _, _ = fit
    random = np.random.default_rng(SEED)
    steps, spikes = data["cds_steps"], data["chopper"]

    def drawn(side, device):
        return side * relative_sigma(device) * random.standard_normal((DRAWS, 2)) @ np.array([1.0, -1.0])

    reset = hold.reset_step + drawn(steps["side_reset_step"], "reset")
    held = hold.hold_step + drawn(steps["side_hold_step"], "hold")
    spike = spikes["spike_diff"] + drawn(spikes["spike_p"], "chopper")
    # both terms are linear in the drawn steps, so each is scaled from one evaluation
    gain = model.gain(core, phases, hold)
    unit_spike = model.chopper_offset(core, phases, hold, 1e-12) / 1e-12
    offsets = -(reset + held + hold.r_coupling * phases.r_duty) / gain + unit_spike * spike
    print(f"  {DRAWS} draws, seed {SEED}: offset mean {offsets.mean() * 1e6:.3f} uV, sigma "
          f"{offsets.std() * 1e6:.4f} uV, largest magnitude {np.abs(offsets).max() * 1e6:.3f} uV; "
          f"tone {model.tone(core, phases, hold) * 1e6:.3f} uV in every draw")
    for device in SWITCH_AREAS:
        print(f"  {device} charge sigma {relative_sigma(device) * 100:.2f}% a side")


def wake_table(fit):
    core, phases, hold, _, _, _ = fit
    print("  N_B  N_V  wake-up (us)  error at valid (%)")
    for bypass in range(1, 5):
        for valid in range(bypass + 1, 9):
            wake = model.wake_time(core, hold, phases, bypass=bypass)
            error = model.valid_error(core, hold, bypass, valid)
            print(f"  {bypass:3d}  {valid:3d}  {wake * 1e6:12.2f}  {error * 100:18.3f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m fosse_chop.model_records")
    parser.add_argument("runs", type=Path, help="the model bench's run folder, holding one folder a corner")
    parser.add_argument("corners", nargs="+")
    arguments = parser.parse_args(argv)
    try:
        fits = {corner: load(arguments.runs / corner / "model_fit.json") for corner in arguments.corners}
    except (MeasurementError, KeyError, TypeError, ValueError) as error:
        print(f"error: model records: {error}", file=sys.stderr)
        return 1

    print("model figures by corner")
    for corner, fit in fits.items():
        figures(corner, fit)
    for corner, fit in fits.items():
        print(f"\n{corner}: linearity")
        linearity(fit)
        print(f"\n{corner}: offset and tone over mismatch draws")
        mismatch(fit)
        print(f"\n{corner}: wake-up against N_B and N_V, release just after a clock rise")
        wake_table(fit)
    return 0


if __name__ == "__main__":
    sys.exit(main())
