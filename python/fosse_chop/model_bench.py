"""Model bench: fits the channel model from block runs and compares its gain with the transistors.

Run from the project root by signoff, which sets SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST,
SIGNOFF_VDD and SIGNOFF_TEMP. A failed simulation or an unreadable output exits with 1. A
transistor record that is still moving gives no gain_error_db, and the bench says why.
"""

import json
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import extract, model
from .waveform import MeasurementError, crossings, read_measures, read_wrdata, segment_at, steps

DECKS = Path("benches/model")
BLOCKS = ("core", "clock", "cds", "chopper", "noise")
TRANSIENT = ("clk", "pd", "vin", "out")
GAIN_LEVELS = (0.0, 1e-3)

# fit band of the core transfer, over the harmonics that carry the window integral
FIT_BAND = (100e3, 20e6)
# the output capacitance is read where the admittance is capacitive, and the split of the output's
# own pull is fitted below that
CAPACITIVE_BAND = (1e6, 3e6)
ADMITTANCE_BAND = (100e3, 3e6)
# the fit's error is reported up to the 20th harmonic of f_ch
ERROR_BAND = (100e3, 10e6)


class SimulationError(Exception):
    """An ngspice run that failed or left no output."""


def read_sweep(path):
    """Complex sweep of a wrdata file with re and im columns, as (frequency, value)."""
    sweep = read_wrdata(path, ("re", "im"), scale="frequency")
    return sweep["frequency"], sweep["re"] + 1j * sweep["im"]


def inside_band(frequency, band, least=8):
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if np.count_nonzero(inside) < least:
        raise MeasurementError(f"too few points of the core sweep in {band[0]:g} to {band[1]:g} Hz")
    return inside


def fit_transfer(frequency, transfer, band=FIT_BAND):
    """Gain factor G_m / C_o, the low quadratic s^2 + b_1 s + b_0 and the parasitic pole (rad/s).

    The model is A s / ((s^2 + b_1 s + b_0)(1 + s / w_p)), so s / H is a cubic
    in s with real coefficients, fitted by weighted linear least squares.
    The two low roots may be a complex pair, which the servo gives.
    """
    inside = inside_band(frequency, band)
    scale = 2 * np.pi * 1e6
    s = 2j * np.pi * frequency[inside] / scale
    target = s / transfer[inside]
    basis = np.stack([s ** power for power in range(4)], axis=1) / np.abs(target)[:, None]
    weighted = target / np.abs(target)
    coefficients = np.linalg.lstsq(np.concatenate([basis.real, basis.imag]),
                                   np.concatenate([weighted.real, weighted.imag]), rcond=None)[0]
    roots = np.roots(coefficients[::-1]) * scale
    if np.any(roots.real >= 0):
        raise MeasurementError(f"core transfer has a pole in the right half plane: {roots}")
    roots = roots[np.argsort(np.abs(roots))]
    if abs(roots[2].imag) > 1e-6 * abs(roots[2].real):
        raise MeasurementError(f"core transfer's highest pole is not real: {roots}")
    parasitic = -roots[2].real
    linear, constant = float(-(roots[0] + roots[1]).real), float((roots[0] * roots[1]).real)
    factor = scale ** 2 / (parasitic * coefficients[3])
    return factor, linear, constant, parasitic


def fit_core(folder):
    """Core from its transfer and output admittance.

    The transfer fixes G_m / C_o, the low quadratic and the parasitic pole,
    and C_o is the admittance's capacitance in its capacitive band. What is
    left is how the output's own pull splits between G_o and the servo's
    pull on the pair's memory, which is the G_o whose admittance best
    matches the measured one below the capacitive band.
    """
    frequency, transfer = read_sweep(folder / "core_transfer.txt")
    factor, linear, constant, parasitic = fit_transfer(frequency, transfer)
    swept, impedance = read_sweep(folder / "core_impedance.txt")
    admittance = 1 / impedance
    capacitive = inside_band(swept, CAPACITIVE_BAND, least=1)
    capacitance = float(np.mean(admittance[capacitive].imag / (2 * np.pi * swept[capacitive])))
    if capacitance <= 0 or factor <= 0:
        raise MeasurementError("core output capacitance or transconductance not positive")
    transconductance = factor * capacitance

    def core_for(conductance):
        corner = linear - conductance / capacitance
        servo = (capacitance * constant - conductance * corner) / transconductance
        return model.Core(transconductance, capacitance, transconductance / (2 * corner), conductance, parasitic,
                          servo)

    # the C_s corner must stay positive, so G_o stays below C_o b_1
    below = inside_band(swept, (ADMITTANCE_BAND[0], CAPACITIVE_BAND[0]), least=4)
    candidates = capacitance * linear * np.linspace(-1, 1, 2001)[:-1]
    errors = [np.max(np.abs(core_for(value).admittance(swept[below]) / admittance[below] - 1))
              for value in candidates]
    core = core_for(candidates[int(np.argmin(errors))])
    inside = (frequency >= ERROR_BAND[0]) & (frequency <= ERROR_BAND[1])
    error = float(np.max(np.abs(core.transfer(frequency[inside]) / transfer[inside] - 1)))
    return core, error


PHASE_EDGES = ("clk_rise_s", "sa_close_s", "sa_open_s", "h_close_s", "h_open_s", "ra_close_s", "rb_open_s",
               "phi2_open_s", "phi1_close_s", "q_close_s", "clk_fall_s", "q_open_s", "sb_close_s", "sb_open_s",
               "rb_close_s", "ra_open_s", "phi1_open_s", "phi2_close_s")


def fit_phases(folder):
    return fit_phases_log(folder / "run.log")


def fit_phases_log(path):
    edges = read_measures(path, PHASE_EDGES)
    rise = edges["clk_rise_s"]
    times = {name[:-2]: edges[name] - rise for name in PHASE_EDGES}
    # the chopper's opening edges are checked here and not used by the model
    if not (times["rb_open"] < times["phi2_open"] < times["phi1_close"]
            and times["ra_open"] < times["phi1_open"] < times["phi2_close"]):
        raise MeasurementError(f"chopper edges out of order: {times}")
    phases = model.Phases(**{name: times[name] for name in model.SEQUENCE + ("q_close",)})
    phases.check()
    return phases


CDS_MEASURES = ("x_ratio", "sample_ratio", "hold_ratio", "load_one_f", "load_both_f", "sample_a", "sample_b",
                "held_open", "held_closed", "skew_area", "side_sample", "side_hold")


def fit_hold(folder):
    return fit_hold_log(folder / "run.log")


def fit_hold_log(path):
    values = read_measures(path, CDS_MEASURES)
    x_ratio, sample_ratio, hold_ratio = values["x_ratio"], values["sample_ratio"], values["hold_ratio"]
    if not 0 < hold_ratio < sample_ratio < x_ratio < 1:
        raise MeasurementError(f"cds ratios out of order: X {x_ratio:.4g}, sample {sample_ratio:.4g}, "
                               f"hold {hold_ratio:.4g}")

    # closing the second reset adds C_A less C_A in series with X's parasitic, which is C_A times the X ratio
    cds = (values["load_both_f"] - values["load_one_f"]) / x_ratio
    if cds <= 0:
        raise MeasurementError("series capacitance not positive")
    parasitic = cds * (1 / x_ratio - 1)
    pre_hold = cds / sample_ratio - cds - parasitic
    hold = cds / hold_ratio - cds - parasitic - 2 * pre_hold
    if pre_hold <= 0 or hold <= 0:
        raise MeasurementError(f"pre-hold {pre_hold:.3g} F or held load {hold:.3g} F not positive")
    crossed = (values["sample_a"] - values["sample_b"]) / 2
    return model.Hold(cds=cds, x_parasitic=parasitic, pre_hold=pre_hold, hold=hold,
                      sample_step_a=values["sample_a"], sample_step_b=values["sample_b"],
                      hold_step=values["held_open"] - crossed,
                      r_coupling=values["held_closed"] - values["held_open"],
                      r_skew=values["skew_area"]), values


def fit_chopper(folder):
    return read_measures(folder / "run.log", ("spike_p", "spike_n", "spike_diff"))


def fit(folder):
    """Model parameters from the block runs in folder/<block>."""
    core, fit_error = fit_core(folder / "core")
    phases = fit_phases(folder / "clock")
    hold, steps = fit_hold(folder / "cds")
    chopper = fit_chopper(folder / "chopper")
    spectrum = read_wrdata(folder / "noise" / "noise.txt", ("onoise_spectrum",), scale="frequency")
    return {"core": core, "phases": phases, "hold": hold, "chopper": chopper, "cds_steps": steps,
            "fit_error": fit_error, "noise_frequency": spectrum["frequency"],
            "noise_density": spectrum["onoise_spectrum"] ** 2}


def figures(parameters, temperature):
    """The model's figures and its fitted parameters, by name."""
    core, phases, hold = parameters["core"], parameters["phases"], parameters["hold"]
    gain = model.gain(core, phases, hold)
    chopper_offset = model.chopper_offset(core, phases, hold, parameters["chopper"]["spike_diff"])
    return {
        "model_gain_db": extract.gain_db(gain),
        "model_unswitched_gain_db": extract.gain_db(model.unswitched_gain(core, phases, hold)),
        "model_offset_uv": (model.offset(core, phases, hold) + chopper_offset) * 1e6,
        "model_chopper_offset_uv": chopper_offset * 1e6,
        "model_tone_uv": model.tone(core, phases, hold) * 1e6,
        "model_noise_nv": model.input_noise(core, phases, hold, parameters["noise_frequency"],
                                            parameters["noise_density"], temperature) * 1e9,
        "model_wake_us": model.wake_time(core, hold, phases) * 1e6,
        "model_valid_error_pct": model.valid_error(core, hold) * 100,
        "hold_factor": hold.factor,
        "gm_us": core.transconductance * 1e6,
        "c_out_pf": core.output_capacitance * 1e12,
        "c_own_pf": (core.output_capacitance - hold.window_load) * 1e12,
        "c_s_pf": core.coupling_capacitance * 1e12,
        "cs_corner_khz": core.corner / (2 * np.pi) / 1e3,
        "g_out_us": core.output_conductance * 1e6,
        "output_pole_mhz": core.output_pole / (2 * np.pi) / 1e6,
        "servo_rate_krad_s": core.servo_rate / 1e3,
        "core_fit_error_pct": parameters["fit_error"] * 100,
        "c_series_pf": hold.cds * 1e12,
        "c_x_ff": hold.x_parasitic * 1e15,
        "c_pre_pf": hold.pre_hold * 1e12,
        "c_ht_pf": hold.hold * 1e12,
        "sample_division": hold.sample_division,
        "window_a_ns": phases.window_a * 1e9,
        "window_b_ns": phases.window_b * 1e9,
        "ra_duty_pct": phases.ra_duty * 100,
        "r_coupling_uv": hold.r_coupling * 1e6,
        "r_skew_uv_ns": hold.r_skew * 1e15,
        "sample_step_a_uv": hold.sample_step_a * 1e6,
        "sample_step_b_uv": hold.sample_step_b * 1e6,
        "hold_step_uv": hold.hold_step * 1e6,
    }


def transistor_gain(folder, vdd):
    """Settled gain of the channel record, or None with the reason that it was refused.

    A record that cannot be read, or that lacks the periods asked for, is an error.
    """
    record = read_wrdata(folder / "wave.txt", TRANSIENT)
    unsettled = unsettled_gain(record, vdd)
    try:
        return extract.step_gain(record, *GAIN_LEVELS, vdd), None, unsettled
    except MeasurementError as error:
        return None, str(error), unsettled


def unsettled_gain(record, vdd):
    """Gain from the same averaged periods without the settling check, and the largest movement.

    Only for the report of a refused record: no row reads it.
    """
    segments = steps(record["time"], record["vin"], 5e-6)
    edges = crossings(record["time"], record["clk"], vdd / 2, rising=True)
    levels, movement = [], 0.0
    for level in GAIN_LEVELS:
        segment = segment_at(segments, level, 20e-6)
        mean, spread, drift, _, _, _ = extract.window_movement(record["time"], record["out"], edges, segment)
        movement = max(movement, spread, abs(drift))
        levels.append((mean, segment[2]))
    (low, level_low), (high, level_high) = levels
    return extract.gain_db((high - low) / (level_high - level_low)), movement


def fill(deck, root, header, netlist):
    text = Path(deck).read_text()
    for token, value in (("$SIGNOFF_HEADER", header), ("$SIGNOFF_NETLIST", netlist),
                         ("$PDK_ROOT", os.environ["PDK_ROOT"]), ("$ROOT", str(root))):
        text = text.replace(token, str(value))
    return text


def start(name, folder, root, header, netlist):
    run = folder / name
    run.mkdir(parents=True, exist_ok=True)
    (run / "run.sp").write_text(fill(root / DECKS / f"{name}.sp", root, header, netlist))
    log = open(run / "run.log", "w")
    return subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=run, stdout=log, stderr=subprocess.STDOUT), log


def finish(name, process, log, folder):
    code = process.wait()
    log.close()
    check_log(name, (folder / name / "run.log").read_text(errors="replace"), code)


def check_log(name, text, code):
    """A failed ngspice run, by its exit status or its log."""
    # ngspice leaves its exit status at 0 after some failures, so the log is read too
    for pattern in (r"^\s*Error\b", r"timestep too small", r"simulation\(s\) aborted", r"no simulations run"):
        found = re.search(pattern, text, flags=re.MULTILINE | re.IGNORECASE)
        if found:
            raise SimulationError(f"{name}: ngspice: {found.group(0).strip()}")
    if code != 0:
        raise SimulationError(f"{name}: ngspice exited with {code}")


def simulate(folder, root, header, netlist):
    """The block runs and the channel transient, one ngspice at a time."""
    for name in BLOCKS + ("gain",):
        finish(name, *start(name, folder, root, header, netlist), folder)


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP", "PDK_ROOT")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"not set: {', '.join(missing)}")
    return {name: os.environ[name] for name in names}


def save(path, parameters, values):
    core, phases, hold = parameters["core"], parameters["phases"], parameters["hold"]
    data = {"core": vars(core), "phases": vars(phases), "hold": vars(hold), "chopper": parameters["chopper"],
            "cds_steps": parameters["cds_steps"], "figures": values,
            "noise_frequency": parameters["noise_frequency"].tolist(),
            "noise_density": parameters["noise_density"].tolist()}
    path.write_text(json.dumps(data, indent=1))


def main():
    try:
        settings = environment()
        folder = Path(settings["SIGNOFF_DIR"])
        simulate(folder, Path.cwd(), settings["SIGNOFF_HEADER"], settings["SIGNOFF_NETLIST"])
        parameters = fit(folder)
        temperature = float(settings["SIGNOFF_TEMP"]) + 273.15
        values = figures(parameters, temperature)
        measured, refusal, (estimate, movement) = transistor_gain(folder / "gain", float(settings["SIGNOFF_VDD"]))
    except (SimulationError, MeasurementError, OSError) as error:
        print(f"error: model: {error}", file=sys.stderr)
        return 1

    save(folder / "model_fit.json", parameters, values)
    model_gain = values["model_gain_db"]
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice_cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    if refusal is not None:
        print(f"transistor gain refused: {refusal}")
        print(f"unsettled_transistor_gain_db = {estimate:.6g}")
        print(f"unsettled_transistor_movement_mv = {movement * 1e3:.6g}")
        return 0
    transistor = extract.gain_db(measured)
    print(f"transistor_gain_db = {transistor:.6g}")
    print(f"gain_error_db = {abs(model_gain - transistor):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
