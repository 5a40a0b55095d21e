"""Figures of the channel benches, printed as `name = value` for signoff.

Each bench writes its records into its run folder ($SIGNOFF_DIR); this
reads them and prints the figures. Any record that cannot give its figure
ends the run with an error and prints no figure.
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import extract, loop, noise, phases
from .waveform import MeasurementError, crossings, read_wrdata

TRANSIENT = ("clk", "pd", "vin", "out")


def _folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("SIGNOFF_DIR is not set")
    return Path(folder)


def _vdd():
    value = os.environ.get("SIGNOFF_VDD")
    if not value:
        raise MeasurementError("SIGNOFF_VDD is not set")
    return float(value)


def _print(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def channel(folder, vdd, arguments):
    record = read_wrdata(folder / "wave.txt", TRANSIENT + ("valid", "aop", "aon", "vcm", "phi1", "phi2", "r", "h"))
    value = extract.step_gain(record, -arguments.step, arguments.step, vdd)
    error, valid_time = extract.valid_error(record, vdd)
    figures = {"fullscale_gain_db": extract.gain_db(value), "valid_error_pct": error * 100,
               "valid_us": valid_time * 1e6}
    # the phases, and aop and aon, are judged from valid to the second power-down, at -5 mV
    sleep = crossings(record["time"], record["pd"], vdd / 2, rising=True)
    sleep = sleep[sleep > valid_time]
    end = sleep[0] if len(sleep) else None
    for name, gap in phases.phase_gaps(record, vdd, after=valid_time, before=end).items():
        figures[f"{name}_ns"] = gap * 1e9
    mean, low, high = phases.common_mode(record, valid_time, end)
    figures.update({"aop_aon_cm_v": mean, "aop_aon_cm_min_v": low, "aop_aon_cm_max_v": high})
    figures["aop_aon_cm_error_mv"] = phases.common_mode_error(record, valid_time, end) * 1e3
    figures["aop_aon_lowest_v"] = phases.lowest_output(record, valid_time, end)
    return figures


def offset(folder, vdd, arguments):
    record = read_wrdata(folder / "wave.txt", TRANSIENT + ("valid",))
    residual, tone, value = extract.offset_tone(record, arguments.step, vdd)
    wake, _ = extract.wake_time(record, vdd, arguments.step)
    error, valid_time = extract.valid_error(record, vdd, level=arguments.step)
    return {"offset_uv": abs(residual) * 1e6, "offset_signed_uv": residual * 1e6,
            "tone_uv": tone * 1e6, "gain_db": extract.gain_db(value),
            "wake_us": wake * 1e6, "valid_error_pct": error * 100, "valid_us": valid_time * 1e6}


def gain(folder, vdd, arguments):
    record = read_wrdata(folder / "wave.txt", TRANSIENT)
    windows, _ = extract.settled_levels(record, (0.0, arguments.step), vdd)
    (low, _, _, level_low), (high, _, _, level_high) = windows
    return {"gain_db": extract.gain_db((high - low) / (level_high - level_low)),
            "zero_level_mv": low * 1e3, "step_level_mv": high * 1e3}


def wakeup(folder, vdd, arguments):
    record = read_wrdata(folder / "wave.txt", TRANSIENT)
    wake, final = extract.wake_time(record, vdd, arguments.step)
    return {"wake_us": wake * 1e6, "wake_final_mv": final * 1e3}


def current(folder, vdd, arguments):
    record = read_wrdata(folder / "wave.txt", ("clk", "isupply"))
    drawn = extract.average_current(record, vdd, arguments.periods)
    if arguments.unit == "na":
        return {"ipd_na": drawn * 1e9}
    return {"idd_ua": drawn * 1e6}


def noise_figure(folder, vdd, arguments):
    spectrum = read_wrdata(folder / "noise.txt", ("onoise_spectrum",), scale="frequency")
    record = read_wrdata(folder / "wave.txt", TRANSIENT)
    _, value = extract.offset_and_gain(record, arguments.step, vdd)
    extract.gain_db(value)
    period = 1 / arguments.clock
    folded, baseband = noise.folded_density(
        spectrum["frequency"], spectrum["onoise_spectrum"] ** 2, arguments.at, arguments.clock,
        period / 2 + arguments.hold)
    temperature = float(os.environ.get("SIGNOFF_TEMP", "27")) + 273.15
    sampled = noise.ktc_density(temperature, (arguments.c_window, arguments.c_hold), period)
    held = folded + sampled
    return {"noise_nv": np.sqrt(held) / value * 1e9,
            "noise_baseband_share_pct": baseband / folded * 100,
            "noise_ktc_share_pct": sampled / held * 100,
            "noise_gain_db": extract.gain_db(value)}


def _loop_margins(folder, states):
    margins = {}
    for state in states:
        sweep = read_wrdata(folder / f"loop_{state}.txt", ("re", "im"), scale="frequency")
        margin, _ = loop.phase_margin(sweep["frequency"], sweep["re"] + 1j * sweep["im"])
        margins[state] = margin
    return margins


def cmfb_loop(folder, vdd, arguments):
    margins = _loop_margins(folder, ("r_closed", "r_open"))
    figures = {f"pm_{state}_deg": margin for state, margin in margins.items()}
    figures["pm_deg"] = loop.worst(margins)[0]
    return figures


def dc_loop(folder, vdd, arguments):
    states = ("r_closed", "r_open", "bypass_r_closed", "bypass_r_open")
    margins = _loop_margins(folder, states)
    figures = {f"pm_{state}_deg": margin for state, margin in margins.items()}
    figures["pm_deg"] = loop.worst({s: margins[s] for s in ("r_closed", "r_open")})[0]
    figures["pm_bypass_deg"] = loop.worst({s: margins[s] for s in ("bypass_r_closed", "bypass_r_open")})[0]
    gains = {}
    for state in ("r_closed", "r_open"):
        sweep = read_wrdata(folder / f"loop_{state}.txt", ("re", "im"), scale="frequency")
        gains[state] = loop.gain_at(sweep["frequency"], sweep["re"] + 1j * sweep["im"], 1e3)
    figures["loop_gain_1k_db"] = 20 * np.log10(loop.worst(gains)[0])
    return figures


def window(folder, vdd, arguments):
    sweep = read_wrdata(folder / "window.txt", ("re", "im"), scale="frequency")
    gain = loop.gain_at(sweep["frequency"], sweep["re"] + 1j * sweep["im"], arguments.at)
    if gain == 0:
        raise MeasurementError("zero window gain")
    return {"window_gain_db": 20 * np.log10(gain)}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m fosse_chop.post")
    commands = parser.add_subparsers(dest="bench", required=True)
    for name, step in (("channel", 5e-3), ("offset", 1e-3), ("gain", 1e-3), ("wakeup", 1e-3), ("noise", 1e-3)):
        command = commands.add_parser(name)
        command.add_argument("--step", type=float, default=step)
    for name, unit, periods in (("powerdown", "na", 4), ("supply", "ua", 4)):
        command = commands.add_parser(name)
        command.set_defaults(unit=unit)
        command.add_argument("--periods", type=int, default=periods)
    commands.add_parser("cmfb_loop")
    commands.add_parser("dc_loop")
    commands.add_parser("window").add_argument("--at", type=float, default=500e3)
    noise_command = commands.choices["noise"]
    noise_command.add_argument("--at", type=float, default=1e3)
    noise_command.add_argument("--clock", type=float, default=500e3)
    noise_command.add_argument("--hold", type=float, required=True)
    noise_command.add_argument("--c-window", type=float, required=True)
    noise_command.add_argument("--c-hold", type=float, required=True)
    arguments = parser.parse_args(argv)

    handlers = {"channel": channel, "offset": offset, "gain": gain, "wakeup": wakeup,
                "powerdown": current, "supply": current, "noise": noise_figure,
                "cmfb_loop": cmfb_loop, "dc_loop": dc_loop, "window": window}
    try:
        figures = handlers[arguments.bench](_folder(), _vdd(), arguments)
    except MeasurementError as error:
        print(f"error: {arguments.bench}: {error}", file=sys.stderr)
        return 1
    _print(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
