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
CAPACITIVE_BAND = (1e6, 3e6)
# the fit's error is reported up to the 20th harmonic of f_ch
ERROR_BAND = (100e3, 10e6)


class SimulationError(Exception):
    """An ngspice run that failed or left no output."""


def read_sweep(path):
    """Complex sweep of a wrdata file with re and im columns, as (frequency, value)."""
    sweep = read_wrdata(path, ("re", "im"), scale="frequency")
    return sweep["frequency"], sweep["re"] + 1j * sweep["im"]


def fit_transfer(frequency, transfer, band=FIT_BAND):
    """Gain factor G_m / C_o and the three poles (rad/s) of the core transfer.

    The model is A s / ((s + w_o)(s + w_c)(1 + s / w_p)), so s / H is a cubic
    in s with real coefficients, fitted by weighted linear least squares.
    The lowest pole is the output's conductance, the middle one the C_s corner.
    """
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if np.count_nonzero(inside) < 8:
        raise MeasurementError("too few points of the core transfer in the fit band")
    scale = 2 * np.pi * 1e6
    s = 2j * np.pi * frequency[inside] / scale
    target = s / transfer[inside]
    basis = np.stack([s ** power for power in range(4)], axis=1) / np.abs(target)[:, None]
    weighted = target / np.abs(target)
    coefficients = np.linalg.lstsq(np.concatenate([basis.real, basis.imag]),
                                   np.concatenate([weighted.real, weighted.imag]), rcond=None)[0]
    roots = np.roots(coefficients[::-1]) * scale
    if np.any(np.abs(roots.imag) > 1e-6 * np.abs(roots.real)) or np.any(roots.real >= 0):
        raise MeasurementError(f"core transfer does not fit three real poles: {roots}")
    output, corner, parasitic = np.sort(-roots.real)
    factor = scale ** 2 / (parasitic * coefficients[3])
    return factor, output, corner, parasitic


def fit_core(folder):
    frequency, transfer = read_sweep(folder / "core_transfer.txt")
    factor, output, corner, parasitic = fit_transfer(frequency, transfer)
    swept, impedance = read_sweep(folder / "core_impedance.txt")
    inside = (swept >= CAPACITIVE_BAND[0]) & (swept <= CAPACITIVE_BAND[1])
    if not np.any(inside):
        raise MeasurementError("no point of the output impedance in its capacitive band")
    capacitance = float(np.mean((1 / impedance[inside]).imag / (2 * np.pi * swept[inside])))
    if capacitance <= 0 or factor <= 0:
        raise MeasurementError("core output capacitance or transconductance not positive")
    transconductance = factor * capacitance
    core = model.Core(transconductance, capacitance, transconductance / (2 * corner),
                      output * capacitance, parasitic)
    inside = (frequency >= ERROR_BAND[0]) & (frequency <= ERROR_BAND[1])
    error = float(np.max(np.abs(core.transfer(frequency[inside]) / transfer[inside] - 1)))
    return core, error


PHASE_EDGES = ("clk_rise_s", "clk_fall_s", "h_close_s", "h_open_s", "phi2_open_s", "phi1_close_s",
               "r_close_s", "r_open_s", "phi1_open_s", "phi2_close_s")


def fit_phases(folder):
    edges = read_measures(folder / "run.log", PHASE_EDGES)
    rise = edges["clk_rise_s"]
    times = {name[:-2]: edges[name] - rise for name in PHASE_EDGES}
    order = ("h_close", "h_open", "phi2_open", "phi1_close", "r_close", "clk_fall", "r_open", "phi1_open",
             "phi2_close")
    if any(times[later] <= times[earlier] for earlier, later in zip(order, order[1:])):
        raise MeasurementError(f"clock edges out of order: {times}")
    return model.Phases(h_close=times["h_close"], h_open=times["h_open"], phi1_close=times["phi1_close"],
                        r_close=times["r_close"], r_open=times["r_open"], phi2_close=times["phi2_close"])


CDS_MEASURES = ("x_ratio", "hold_ratio", "load_open_f", "load_closed_f", "hold_step", "reset_step",
                "r_coupling", "side_hold_step", "side_reset_step")


def fit_hold(folder):
    return fit_hold_log(folder / "run.log")


def fit_hold_log(path):
    values = read_measures(path, CDS_MEASURES)
    x_ratio, hold_ratio = values["x_ratio"], values["hold_ratio"]
    if not 0 < hold_ratio < x_ratio < 1:
        raise MeasurementError(f"cds ratios out of order: X {x_ratio:.4g}, hold {hold_ratio:.4g}")

    # closing R adds C_cds in series with X's parasitic, which is C_cds times the X ratio
    cds = (values["load_closed_f"] - values["load_open_f"]) / x_ratio
    if cds <= 0:
        raise MeasurementError("C_cds not positive")
    parasitic = cds * (1 / x_ratio - 1)
    hold = cds * (1 / hold_ratio - 1) - parasitic
    return model.Hold(cds=cds, x_parasitic=parasitic, hold=hold,
                      reset_step=values["reset_step"], hold_step=values["hold_step"],
                      r_coupling=values["r_coupling"]), values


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
        "hold_factor": hold.factor(core.output_capacitance),
        "gm_us": core.transconductance * 1e6,
        "c_out_pf": core.output_capacitance * 1e12,
        "c_s_pf": core.coupling_capacitance * 1e12,
        "cs_corner_khz": core.corner / (2 * np.pi) / 1e3,
        "g_out_us": core.output_conductance * 1e6,
        "output_pole_mhz": core.output_pole / (2 * np.pi) / 1e6,
        "core_fit_error_pct": parameters["fit_error"] * 100,
        "c_cds_pf": hold.cds * 1e12,
        "c_x_ff": hold.x_parasitic * 1e15,
        "c_ht_pf": hold.hold * 1e12,
        "x_division": hold.x_division,
        "window_ns": phases.window * 1e9,
        "r_duty_pct": phases.r_duty * 100,
        "r_coupling_mv": hold.r_coupling * 1e3,
        "reset_step_uv": hold.reset_step * 1e6,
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
