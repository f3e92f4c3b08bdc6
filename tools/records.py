#!/usr/bin/env python3
import argparse
import math
import subprocess
import sys
import tempfile
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from nemix import measure  # noqa: E402
from nemix.measure import MeasureError  # noqa: E402
from nemix.model import emf_amplitude, model_card, F_LO  # noqa: E402

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"]
# The IIP2 spread over 200 mismatch samples is not run: each sample needs a transistor run of the
# core, about 200 CPU-minutes a corner.
OSDI = ROOT / "build" / "model" / "nemix.osdi"
RUNS = ROOT / "build" / "signoff" / "nemix" / "spec" / "model"
IF_POINTS = [100e3, 300e3, 1e6, 3e6, 10e6, 20e6]
LEVELS = [-60, -50, -40, -35, -30, -27, -24, -21, -18, -15, -12, -9, -6, -3]
IIP3_LEVELS = [-40, -35, -30]
SETTLE = 10e-9
# The model alone sets its own time steps; at 10 ps its IF read 1.7 % low against 2 ps, which
# agrees within 0.1 % with the model run beside the transistor chain.
STEP = 2e-12


def parameters(runs, corner):
    path = Path(runs) / corner / "model_params.txt"
    if not path.is_file():
        raise SystemExit(f"no model parameters at {corner} ({path}); run signoff on signoff/nemix.toml first")
    values = {}
    for line in path.read_text().splitlines():
        name, value = line.split()
        values[name] = float(value)
    return values


def simulate(folder, name, params, sources, stop, step, saves):
    deck = ["nemix model record", model_card(params), *sources,
            "rlo lo_emf model_lo_in 50",
            "nmodel model_rf_in model_lo_in model_if_p model_if_n nemix_va",
            "rload_p model_if_p 0 10k", "cload_p model_if_p 0 0.5p",
            "rload_n model_if_n 0 10k", "cload_n model_if_n 0 0.5p",
            f".tran {step:.4g} {stop:.12g} 0 {step:.4g}",
            ".control", "set num_threads=1", "set numdgt=12", "set wr_singlescale", "set wr_vecnames", "run",
            f"wrdata {name}.txt {' '.join(saves)}", ".endc", ".end"]
    (folder / f"{name}.sp").write_text("\n".join(deck) + "\n")
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True, timeout=3600)
    if done.returncode != 0 or "Error" in done.stdout + done.stderr:
        (folder / f"{name}.log").write_text(done.stdout + done.stderr)
        raise MeasureError(f"ngspice failed in {name}; see {folder / name}.log")
    return measure.read_wrdata(folder / f"{name}.txt")


def lo_source():
    return f"vlo lo_emf 0 dc 0 sin(0 {emf_amplitude(0.0)} {F_LO})"


def if_gain(folder, params, f_if):
    period = 1 / f_if
    stop = SETTLE + period
    data = simulate(folder, f"if_{f_if:.0f}", params,
                    [f"vrf rf_emf 0 dc 0 sin(0 {emf_amplitude(-50)} {F_LO + f_if})", "rrf rf_emf model_rf_in 50", lo_source()],
                    stop, STEP, ["v(model_if_p)", "v(model_if_n)"])
    time = measure.column(data, "time")
    out = measure.column(data, "v(model_if_p)") - measure.column(data, "v(model_if_n)")
    return measure.conversion_gain_db(abs(measure.tone(time, out, f_if, SETTLE, stop)), emf_amplitude(-50))


def level_gain(folder, params, dbm):
    f_if = 10e6
    stop = SETTLE + 1 / f_if
    data = simulate(folder, f"level_{dbm}", params,
                    [f"vrf rf_emf 0 dc 0 sin(0 {emf_amplitude(dbm)} {F_LO + f_if})", "rrf rf_emf model_rf_in 50", lo_source()],
                    stop, STEP, ["v(model_if_p)", "v(model_if_n)"])
    time = measure.column(data, "time")
    out = measure.column(data, "v(model_if_p)") - measure.column(data, "v(model_if_n)")
    return measure.conversion_gain_db(abs(measure.tone(time, out, f_if, SETTLE, stop)), emf_amplitude(dbm))


def im3(folder, params, dbm):
    """Output of one wanted tone and of the lower IM3 product, both at IF, in dB of volts."""
    f1, f2 = 10e6, 11e6
    stop = SETTLE + 1e-6
    amplitude = emf_amplitude(dbm)
    data = simulate(folder, f"im3_{dbm}", params,
                    [f"vrf1 rf_emf1 0 dc 0 sin(0 {amplitude} {F_LO + f1})",
                     f"vrf2 rf_emf rf_emf1 dc 0 sin(0 {amplitude} {F_LO + f2})",
                     "rrf rf_emf model_rf_in 50", lo_source()],
                    stop, STEP, ["v(model_if_p)", "v(model_if_n)"])
    time = measure.column(data, "time")
    out = measure.column(data, "v(model_if_p)") - measure.column(data, "v(model_if_n)")
    wanted = abs(measure.tone(time, out, f1, SETTLE, stop))
    product = abs(measure.tone(time, out, 2 * f1 - f2, SETTLE, stop))
    return 20 * math.log10(wanted), 20 * math.log10(max(product, 1e-18))


def one_db_point(levels, gains):
    try:
        return measure.compression_point(levels, gains)
    except MeasureError:
        return float("nan")


def iip2_spread(runs):
    """The model_iip2 bench's samples: each sample's second-order term and the model's IIP2."""
    folders = sorted(Path(runs).glob("*_sample_*"), key=lambda folder: int(folder.name.rsplit("_", 1)[1]))
    if not folders:
        raise SystemExit(f"no samples in {runs}")
    iip2 = np.array([measure.printed(folder / "command.log", "iip2_dbm") for folder in folders])
    second = np.array([measure.printed(folder / "command.log", "second_order_ma_per_v2") for folder in folders])
    corner = folders[0].name.rsplit("_sample_", 1)[0]
    lines = ["Model IIP2 over mismatch samples",
             "================================",
             "",
             "Written by ``tools/records.py --iip2-runs`` (``make records-iip2``), outside CI. Each sample's",
             "mixer block, a transistor run of the extracted core with the kit's mismatch, gives the model its",
             "second-order term, and the model prints the two-tone IIP2 (tones 1 MHz apart at -30 dBm each).",
             "",
             ".. list-table::",
             "   :header-rows: 1",
             "",
             "   * - corner", "     - samples", "     - IIP2 mean (dBm)", "     - IIP2 sigma (dB)",
             "     - IIP2 least (dBm)", "     - samples at +30 dBm or more",
             "     - second-order term, mean and sigma (mA/V^2)",
             f"   * - {corner}", f"     - {len(iip2)}", f"     - {iip2.mean():.1f}", f"     - {iip2.std(ddof=1):.2f}",
             f"     - {iip2.min():.1f}", f"     - {int(np.sum(iip2 >= 30))}",
             f"     - {second.mean():.4f} and {second.std(ddof=1):.4f}", ""]
    (ROOT / "doc" / "records" / "model_iip2.rst").write_text("\n".join(lines))
    print(f"{corner}: {len(iip2)} samples, IIP2 {iip2.mean():.1f} dBm mean, {iip2.std(ddof=1):.2f} dB sigma, least {iip2.min():.1f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Long records on the Verilog-A model, with the parameters of the last signoff run.")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--runs", default=str(RUNS), help="the model bench's run folders, one a corner")
    parser.add_argument("--iip2-runs", help="the model_iip2 bench's sample folders: tabulate them and stop")
    args = parser.parse_args(argv)
    if args.iip2_runs:
        iip2_spread(args.iip2_runs)
        return 0
    if not OSDI.is_file():
        raise SystemExit(f"{OSDI} is missing; run make model")
    corners = args.corners.split(",")
    rows, response = [], {}
    with tempfile.TemporaryDirectory() as temp:
        folder = Path(temp)
        (folder / ".spiceinit").write_text(f"osdi {OSDI}\n")
        for corner in corners:
            params = parameters(args.runs, corner)
            gains = [if_gain(folder, params, f) for f in IF_POINTS]
            response[corner] = gains
            levels = [level_gain(folder, params, dbm) for dbm in LEVELS]
            ip1 = one_db_point(LEVELS, levels)
            tones = [im3(folder, params, dbm) for dbm in IIP3_LEVELS]
            iip3 = [dbm + (wanted - product) / 2 for dbm, (wanted, product) in zip(IIP3_LEVELS, tones)]
            rows.append({"corner": corner,
                         **{f"gain_{f / 1e6:g}MHz_db": round(g, 2) for f, g in zip(IF_POINTS, gains)},
                         "ip1db_dbm": round(ip1, 1),
                         **{f"iip3_at_{dbm}dbm": round(value, 1) for dbm, value in zip(IIP3_LEVELS, iip3)}})
            print(f"{corner}: gain {gains[0]:.2f} to {gains[-1]:.2f} dB, ip1db {ip1:.1f} dBm, iip3 {iip3}", flush=True)
    out = ROOT / "doc" / "records"
    lines = ["Model records",
             "=============",
             "",
             "Written by ``tools/records.py`` (``make records``), outside CI, from the Verilog-A model with",
             "the parameters of the last signoff run's model bench at each corner. Every figure here is the",
             "model's.",
             "",
             ".. list-table:: Conversion gain against IF (dB), -50 dBm RF, 0 dBm LO",
             "   :header-rows: 1",
             "",
             "   * - corner",
             *[f"     - {f / 1e6:g} MHz" for f in IF_POINTS]]
    for row in rows:
        lines.append(f"   * - {row['corner']}")
        lines += [f"     - {row[f'gain_{f / 1e6:g}MHz_db']:.2f}" for f in IF_POINTS]
    lines += ["", ".. list-table:: Compression and intercept (dBm of available RF power)", "   :header-rows: 1", "",
              "   * - corner", "     - 1 dB compression",
              *[f"     - IIP3 from two tones at {dbm} dBm" for dbm in IIP3_LEVELS]]
    for row in rows:
        lines += [f"   * - {row['corner']}", f"     - {row['ip1db_dbm']:.1f}"]
        lines += [f"     - {row[f'iip3_at_{dbm}dbm']:.1f}" for dbm in IIP3_LEVELS]
    lines += ["", "IIP2 over 200 mismatch samples: not run. Each sample needs its own transistor run of",
              "the core to give the model its second-order term, about 200 CPU-minutes a corner.", ""]
    (out / "model_records.rst").write_text("\n".join(lines))
    figure, axes = plt.subplots(figsize=(5, 3.2))
    for corner, gains in response.items():
        axes.semilogx(np.array(IF_POINTS) / 1e6, gains, marker="o", label=corner)
    axes.set_xlabel("IF (MHz)")
    axes.set_ylabel("conversion gain (dB)")
    axes.set_title("Model: conversion gain against IF")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "plots" / "model_if_response.png", dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main())
