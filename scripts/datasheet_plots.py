"""Datasheet plots from the records of a sign-off run.

    python3 scripts/datasheet_plots.py RECORDS OUT

RECORDS is a run's spec folder (build/signoff/fosse_chop/spec), OUT the
folder for the PNG files. A missing record stops the script.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
from fosse_chop.waveform import MeasurementError, held_samples, read_measures, read_wrdata  # noqa: E402

CORNERS = {"typ": 1.2, "slow_cold": 1.08, "slow_hot": 1.08, "fast_hot": 1.32}
SIZE = (6.4, 3.6)
DPI = 100


def _figure():
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    axes.grid(True, alpha=0.3)
    return figure, axes


def _save(figure, axes, labels, title, path, legend=True):
    axes.set_xlabel(labels[0])
    axes.set_ylabel(labels[1])
    axes.set_title(title)
    if legend:
        axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    print(f"wrote {path} ({path.stat().st_size // 1024} kB)")


def wakeup(records, out):
    figure, axes = _figure()
    for corner, vdd in CORNERS.items():
        record = read_wrdata(records / "wakeup" / corner / "wave.txt", ("clk", "pd", "vin", "out"))
        edges, held = held_samples(record["time"], record["out"], record["clk"], vdd)
        axes.plot(edges * 1e6, held * 1e3, ".-", markersize=3, label=corner)
    _save(figure, axes, ("time (us)", "held output (mV)"),
          "-5 mV read, power-down, release with +1 mV (wakeup bench)", out / "wakeup.png")


def offset_samples(records, out):
    runs = sorted((records / "offset").glob("typ_sample_*"), key=lambda path: int(path.name.split("_")[-1]))
    if not runs:
        raise MeasurementError(f"{records / 'offset'}: no typ samples")
    figure, axes = _figure()
    for run in runs:
        record = read_wrdata(run / "wave.txt", ("clk", "pd", "vin", "out"))
        edges, held = held_samples(record["time"], record["out"], record["clk"], 1.2)
        first_read = edges < 26e-6
        axes.plot(edges[first_read] * 1e6, held[first_read] * 1e3, linewidth=0.8)
    axes.set_yscale("symlog", linthresh=1)
    _save(figure, axes, ("time (us)", "held output (mV)"),
          f"0 V input from release, {len(runs)} mismatch samples at typ (offset bench)",
          out / "offset_samples.png", legend=False)


def noise_spectrum(records, out):
    figure, axes = _figure()
    for corner in CORNERS:
        spectrum = read_wrdata(records / "noise" / corner / "noise.txt", ("onoise_spectrum",), scale="frequency")
        axes.loglog(spectrum["frequency"], spectrum["onoise_spectrum"] * 1e9, label=corner)
    axes.axvline(500e3, color="grey", linestyle=":", linewidth=1)
    _save(figure, axes, ("frequency (Hz)", "aop - aon noise (nV/rtHz)"),
          "amplifier output noise before folding (noise bench, .noise)", out / "noise_spectrum.png")


def _printed(path, name):
    """A figure printed as `name = value` in a run's log."""
    return read_measures(path, (name,))[name]


def gain_corners(records, out):
    model = [_printed(records / "model" / corner / "command.log", "model_gain_db") for corner in CORNERS]
    channel = [_printed(records / "gain" / corner / "post.log", "gain_db") for corner in CORNERS]
    figure, axes = _figure()
    position = np.arange(len(CORNERS))
    axes.plot(position, channel, "s", fillstyle="none", markersize=9, label="transistors (gain bench)")
    axes.plot(position, model, "o", label="model (model bench)")
    axes.axhline(30, color="grey", linestyle=":", linewidth=1)
    axes.set_xticks(position, list(CORNERS))
    _save(figure, axes, ("corner", "gain (dB)"), "settled gain over the corners, extracted core",
          out / "gain_corners.png")


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    records, out = Path(argv[1]), Path(argv[2])
    out.mkdir(parents=True, exist_ok=True)
    try:
        for plot in (wakeup, offset_samples, noise_spectrum, gain_corners):
            plot(records, out)
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
