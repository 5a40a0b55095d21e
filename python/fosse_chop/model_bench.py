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

# the core is fitted over the sweep, and its error is reported up to the 20th harmonic of f_ch
FIT_BAND = (10e3, 50e6)
ERROR_BAND = (100e3, 10e6)
# pole pairs of each rational fit, and the scale of s in the fit
PAIRS = 3
SCALE = 2 * np.pi * 1e6
ITERATIONS = 20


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


def partial_fractions(s, poles):
    """Real basis of the partial fractions: one column a real pole, two a complex pair."""
    columns = []
    for pole in poles:
        if pole.imag == 0:
            columns.append(1 / (s - pole.real))
        else:
            columns += [1 / (s - pole) + 1 / (s - pole.conjugate()), 1j / (s - pole) - 1j / (s - pole.conjugate())]
    return np.stack(columns, axis=1)


def residues_of(poles, coefficients):
    """(real, imaginary) residues from the real coefficients of partial_fractions."""
    residues, column = [], 0
    for pole in poles:
        if pole.imag == 0:
            residues.append((float(coefficients[column]), 0.0))
            column += 1
        else:
            residues.append((float(coefficients[column]), float(coefficients[column + 1])))
            column += 2
    return residues


def vector_fit(frequency, values, pairs=PAIRS, constant=False, slope=False, iterations=ITERATIONS):
    """Poles and residues (rad/s) of a rational fit, with its constant and s coefficient.

    Vector fitting with relative weights: the poles start as pairs spread
    over the sweep and are moved to the zeros of the weighting function at
    each pass. A pole that lands in the right half plane is mirrored.
    """
    s = 2j * np.pi * np.asarray(frequency, dtype=float) / SCALE
    values = np.asarray(values, dtype=complex)
    if len(s) < 4 * pairs + 2 or not np.all(np.isfinite(values)) or np.any(values == 0):
        raise MeasurementError("sweep too short or not finite for the rational fit")
    span = np.log10(np.abs(s[[0, -1]]))
    poles = -np.logspace(*span, pairs) * (0.01 + 1j)
    weight = 1 / np.abs(values)
    extra = [np.ones_like(s)] * constant + [s] * slope

    def solve(columns):
        matrix = columns * weight[:, None]
        return np.linalg.lstsq(np.concatenate([matrix.real, matrix.imag]),
                               np.concatenate([(values * weight).real, (values * weight).imag]), rcond=None)[0]

    for _ in range(iterations):
        basis = partial_fractions(s, poles)
        known = np.concatenate([basis] + [column[:, None] for column in extra], axis=1)
        weighting = solve(np.concatenate([known, -values[:, None] * basis], axis=1))[known.shape[1]:]
        matrix, drive, _ = model.realization([(pole.real, pole.imag) for pole in poles], balanced=False)
        zeros = np.linalg.eigvals(matrix - np.outer(drive, weighting))
        zeros = np.where(zeros.real > 0, -zeros.conjugate(), zeros)
        zeros = np.where(np.abs(zeros.imag) < 1e-9 * np.abs(zeros), zeros.real + 0j, zeros)
        poles = np.sort_complex(zeros[zeros.imag >= 0])

    if np.any(poles.real >= 0):
        raise MeasurementError(f"rational fit has a pole on the imaginary axis: {poles * SCALE}")
    basis = partial_fractions(s, poles)
    coefficients = solve(np.concatenate([basis] + [column[:, None] for column in extra], axis=1))
    residues = residues_of(poles, coefficients[:basis.shape[1]] * SCALE)
    tail = list(coefficients[basis.shape[1]:])
    offset = float(tail.pop(0)) if constant else 0.0
    capacitance = float(tail.pop(0)) / SCALE if slope else 0.0
    return [(float(pole.real * SCALE), float(pole.imag * SCALE)) for pole in poles], residues, offset, capacitance


def fit_core(folder, load):
    """Core from its transfer and output impedance under the parked CDS, and the bare core's impedance.

    H / Z is the core's short-circuit transadmittance whatever its load, and
    the bare core gives its own admittance, so the CDS switches' resistance
    stays out of both. load is the parked CDS's capacitance. The error is
    the larger of the two fits' relative errors up to the 20th harmonic.
    """
    frequency, transfer = read_sweep(folder / "core_transfer.txt")
    swept, impedance = read_sweep(folder / "core_impedance.txt")
    bare, own_impedance = read_sweep(folder / "core_own.txt")
    if not (np.array_equal(frequency, swept) and np.array_equal(frequency, bare)):
        raise MeasurementError("core sweeps on different frequencies")
    inside = inside_band(frequency, FIT_BAND)
    forward_poles, forward_residues, _, _ = vector_fit(frequency[inside], (transfer / impedance)[inside])
    own_poles, own_residues, conductance, capacitance = vector_fit(
        frequency[inside], 1 / own_impedance[inside], constant=True, slope=True)
    if capacitance <= 0:
        raise MeasurementError(f"core's own output capacitance {capacitance:.3g} F not positive")
    core = model.FittedCore(forward_poles, forward_residues, own_poles, own_residues, capacitance, conductance, load)
    inside = inside_band(frequency, ERROR_BAND)
    errors = (np.abs(core.forward(frequency[inside]) * impedance[inside] / transfer[inside] - 1),
              np.abs(core.own_admittance(frequency[inside]) * own_impedance[inside] - 1))
    return core, float(max(np.max(error) for error in errors))


PHASE_EDGES = ("clk_rise_s", "sa_open_s", "ra_close_s", "h_close_s", "h_open_s", "sb_close_s", "rb_open_s",
               "phi2_open_s", "phi1_close_s", "clk_fall_s", "sb_open_s", "rb_close_s", "sa_close_s", "ra_open_s",
               "phi1_open_s", "phi2_close_s")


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
    phases = model.Phases(**{name: times[name] for name in model.SEQUENCE})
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
    hold, steps = fit_hold(folder / "cds")
    core, fit_error = fit_core(folder / "core", hold.window_load)
    phases = fit_phases(folder / "clock")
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
        "g_out_us": float(core.admittance(1 / phases.period).real) * 1e6,
        "core_fit_error_pct": parameters["fit_error"] * 100,
        "c_series_pf": hold.cds * 1e12,
        "c_x_ff": hold.x_parasitic * 1e15,
        "c_pre_pf": hold.pre_hold * 1e12,
        "c_ht_pf": hold.hold * 1e12,
        "c_noise_out_pf": (core.output_capacitance - hold.window_load + hold.cds) * 1e12,
        "sample_division": hold.sample_division,
        "window_ns": phases.window * 1e9,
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
    # ngspice leaves its exit status at 0 after some failures, so the log is read too, and the first
    # failure's line is reported because the later ones only follow from it
    found = re.search(r"^\s*Error\b|timestep too small|simulation\(s\) aborted|no simulations run", text,
                      flags=re.MULTILINE | re.IGNORECASE)
    if found:
        start = text.rfind("\n", 0, found.start()) + 1
        end = text.find("\n", found.end())
        raise SimulationError(f"{name}: ngspice: {text[start:end if end >= 0 else None].strip()[:200]}")
    if code != 0:
        raise SimulationError(f"{name}: ngspice exited with {code}")


def simulate(names, folder, root, header, netlist):
    """The given decks, one ngspice at a time."""
    for name in names:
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
    # the model's figures are printed before the channel transient, so that a failed channel run
    # still leaves them in the bench's log
    try:
        settings = environment()
        folder = Path(settings["SIGNOFF_DIR"])
        decks = (folder, Path.cwd(), settings["SIGNOFF_HEADER"], settings["SIGNOFF_NETLIST"])
        simulate(BLOCKS, *decks)
        parameters = fit(folder)
        temperature = float(settings["SIGNOFF_TEMP"]) + 273.15
        values = figures(parameters, temperature)
        save(folder / "model_fit.json", parameters, values)
        for name, value in values.items():
            print(f"{name} = {value:.6g}", flush=True)
        simulate(("gain",), *decks)
        measured, refusal, (estimate, movement) = transistor_gain(folder / "gain", float(settings["SIGNOFF_VDD"]))
    except (SimulationError, MeasurementError, OSError) as error:
        print(f"error: model: {error}", file=sys.stderr)
        return 1

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice_cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    if refusal is not None:
        print(f"transistor gain refused: {refusal}")
        print(f"unsettled_transistor_gain_db = {estimate:.6g}")
        print(f"unsettled_transistor_movement_mv = {movement * 1e3:.6g}")
        return 0
    transistor = extract.gain_db(measured)
    print(f"transistor_gain_db = {transistor:.6g}")
    print(f"gain_error_db = {abs(values['model_gain_db'] - transistor):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
