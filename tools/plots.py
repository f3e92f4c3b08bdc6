#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from nemix import measure, post  # noqa: E402

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"]


def run_folder(runs, bench, corner):
    folder = runs / bench / corner
    if not folder.is_dir():
        raise SystemExit(f"no run of {bench} at {corner} in {runs}; run signoff first")
    return folder


def save(figure, axes, path):
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=90)


def lna_plot(runs, out):
    figure, (match, noise) = plt.subplots(1, 2, figsize=(8, 3.2))
    for corner in CORNERS:
        folder = run_folder(runs, "lna", corner)
        ac = measure.read_wrdata(folder / "lna_ac.txt")
        spectrum = measure.read_wrdata(folder / "lna_noise.txt")
        reflection = measure.s11_from_port(ac["v(rf_in)"])
        match.plot(ac["frequency"] / 1e9, 20 * np.log10(np.abs(reflection)), label=corner)
        noise.plot(spectrum["frequency"] / 1e9, measure.noise_figure_db(spectrum["inoise_spectrum"]), label=corner)
    match.axhline(-8, color="grey", linestyle="--")
    noise.axhline(4, color="grey", linestyle="--")
    match.set(xlabel="frequency (GHz)", ylabel="S11 (dB)")
    noise.set(xlabel="frequency (GHz)", ylabel="noise figure (dB)")
    save(figure, match, out / "lna.png")


def compression_plot(runs, out):
    figure, axes = plt.subplots(figsize=(5, 3.2))
    arguments = argparse.Namespace(if_hz=10e6, rf_hz=2.46e9, hold=100e-9)
    for corner in CORNERS:
        levels, gains = post.compression_curve(run_folder(runs, "compression", corner), arguments)
        axes.plot(levels, gains, marker="o", markersize=3, label=corner)
    axes.axvline(-30, color="grey", linestyle="--")
    axes.set(xlabel="available RF power (dBm)", ylabel="conversion gain (dB)")
    save(figure, axes, out / "compression.png")


def if_plot(runs, out):
    figure, axes = plt.subplots(figsize=(5, 3.2))
    data = measure.read_wrdata(run_folder(runs, "chain", "tt") / "chain.txt")
    window = data["time"] >= data["time"][-1] - 100e-9
    axes.plot(data["time"][window] * 1e9, (data["v(if_p)"] - data["v(if_n)"])[window] * 1e3)
    axes.set(xlabel="time (ns)", ylabel="if_p - if_n (mV)")
    figure.tight_layout()
    figure.savefig(out / "if_tt.png", dpi=90)


def figure_of(folder, name):
    try:
        return measure.printed(folder / "post.log", name)
    except measure.MeasureError as error:
        raise SystemExit(str(error)) from None


def temperature_plot(runs, out):
    """Conversion gain against temperature: slow parts at 1.08 V, fast at 1.32 V, typical between."""
    temperature = {"tt": 27, "ss_hot": 85, "ss_cold": -40, "ff_cold": -40, "ff_hot": 85}
    gain = {corner: figure_of(run_folder(runs, "chain", corner), "conv_gain_db") for corner in CORNERS}
    figure, axes = plt.subplots(figsize=(5, 3.2))
    for label, corners in (("ss, 1.08 V", ["ss_cold", "ss_hot"]), ("ff, 1.32 V", ["ff_cold", "ff_hot"]),
                           ("tt, 1.2 V", ["tt"])):
        axes.plot([temperature[c] for c in corners], [gain[c] for c in corners], marker="o", label=label)
    axes.axhline(15, color="grey", linestyle="--")
    axes.set(xlabel="temperature (C)", ylabel="conversion gain (dB)")
    save(figure, axes, out / "gain_temperature.png")


def offset_plot(runs, out):
    figure, axes = plt.subplots(figsize=(5, 3.2))
    values = {}
    for corner in CORNERS:
        folders = sorted((runs / "offset").glob(f"{corner}_sample_*"))
        if not folders:
            raise SystemExit(f"no offset samples at {corner} in {runs}")
        values[corner] = [figure_of(folder, "if_offset_mv") for folder in folders]
    edges = np.linspace(min(min(v) for v in values.values()), max(max(v) for v in values.values()), 16)
    axes.hist([values[c] for c in CORNERS], bins=edges, label=[f"{c} ({len(values[c])})" for c in CORNERS])
    axes.set(xlabel="IF offset, if_p - if_n (mV)", ylabel="samples")
    save(figure, axes, out / "offset_histogram.png")


def wake_up_plot(runs, out):
    figure, (supply, common) = plt.subplots(1, 2, figsize=(8, 3.2))
    for corner in CORNERS:
        data = measure.read_wrdata(run_folder(runs, "power_down", corner) / "power_down.txt")
        time = (data["time"] - 2e-6) * 1e6
        supply.plot(time, -data["i(vvdd)"] * 1e3, label=corner)
        common.plot(time, (data["v(if_p)"] + data["v(if_n)"]) / 2, label=corner)
    supply.set(xlabel="time from en rising (us)", ylabel="vdd current (mA)", xlim=(-0.5, 4))
    common.set(xlabel="time from en rising (us)", ylabel="IF common mode (V)", xlim=(-0.5, 4))
    save(figure, supply, out / "wake_up.png")


def iq_plot(runs, out):
    """Both IFs of the I/Q chain at tt over its window; the Q IF leads by a quarter period."""
    data = measure.read_wrdata(run_folder(runs, "iq_chain", "tt") / "iq_chain.txt")
    window = data["time"] >= data["time"][-1] - 100e-9
    figure, axes = plt.subplots(figsize=(5, 3.2))
    for channel in ("i", "q"):
        differential = data[f"v(if_{channel}_p)"] - data[f"v(if_{channel}_n)"]
        axes.plot(data["time"][window] * 1e9, differential[window] * 1e3, label=f"if_{channel}_p - if_{channel}_n")
    axes.set(xlabel="time (ns)", ylabel="IF (mV)")
    save(figure, axes, out / "iq_if_tt.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet plots from the run folders of a signoff run.")
    parser.add_argument("--runs", type=Path, default=Path("build/signoff/nemix/spec"))
    parser.add_argument("--out", type=Path, default=Path("doc/plots"))
    args = parser.parse_args(argv)
    args.out.mkdir(parents=True, exist_ok=True)
    lna_plot(args.runs, args.out)
    compression_plot(args.runs, args.out)
    if_plot(args.runs, args.out)
    temperature_plot(args.runs, args.out)
    offset_plot(args.runs, args.out)
    wake_up_plot(args.runs, args.out)
    iq_plot(args.runs, args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
