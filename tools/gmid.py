#!/usr/bin/env python3
import argparse
import csv
import math
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

LENGTHS_UM = [0.13, 0.18, 0.25, 0.35, 0.5, 0.75, 1.0, 2.0]
WIDTH_UM = 10.0
FINGERS = 4
VDS = 0.6
COLUMNS = ["l_um", "vgs", "id_per_um", "gm_id", "ft_ghz", "gm_gds", "vth", "vdsat", "cgg_ff_per_um", "cgd_ff_per_um"]

DECK = """gm/ID sweep {device}
.lib cornerMOSlv.lib mos_{corner}
.temp {temp}
vd d 0 {vds}
vg g 0 0
xm d g 0 0 sg13_{device} w={width}u l={{lsweep}} ng={fingers}
.param lsweep=0.13u
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{sweeps}
.endc
.end
"""

# PSP reports the gate-drain overlap in cdg; its cgd is the intrinsic part alone.
SWEEP = """alterparam lsweep={length}u
reset
save all @n.xm.nsg13_{device}[ids] @n.xm.nsg13_{device}[gm] @n.xm.nsg13_{device}[gds] @n.xm.nsg13_{device}[cgg] @n.xm.nsg13_{device}[cdg] @n.xm.nsg13_{device}[vth] @n.xm.nsg13_{device}[vdss]
dc vg 0 {vmax} {vstep}
let id = abs(@n.xm.nsg13_{device}[ids])
let gm = abs(@n.xm.nsg13_{device}[gm])
let gds = abs(@n.xm.nsg13_{device}[gds])
let cgg = abs(@n.xm.nsg13_{device}[cgg])
let cgd = abs(@n.xm.nsg13_{device}[cdg])
let vth = abs(@n.xm.nsg13_{device}[vth])
let vdss = abs(@n.xm.nsg13_{device}[vdss])
wrdata sweep_{index}.txt id gm gds cgg cgd vth vdss"""


def sweep(device, corner="tt", temp=27.0, out=None):
    """Run the sweep and return rows of COLUMNS; gate and drain voltages are magnitudes for the PMOS."""
    sign = -1 if device == "lv_pmos" else 1
    rows = []
    with tempfile.TemporaryDirectory() as folder:
        spiceinit = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/.spiceinit")
        Path(folder, ".spiceinit").write_text(spiceinit.read_text())
        deck = DECK.format(device=device, corner=corner, temp=temp, vds=sign * VDS, width=WIDTH_UM, fingers=FINGERS,
                           sweeps="\n".join(SWEEP.format(length=length, index=index, device=device, vmax=sign * 1.2, vstep=sign * 0.01)
                                             for index, length in enumerate(LENGTHS_UM)))
        Path(folder, "sweep.sp").write_text(deck)
        env = dict(os.environ, PDK="ihp-sg13g2", SPICE_USERINIT_DIR=folder)
        done = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, env=env, capture_output=True, text=True, timeout=600)
        if done.returncode != 0:
            raise RuntimeError(f"ngspice failed on the {device} sweep:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
        for index, length in enumerate(LENGTHS_UM):
            path = Path(folder, f"sweep_{index}.txt")
            if not path.exists():
                raise RuntimeError(f"ngspice wrote no sweep for L = {length} um")
            data = np.loadtxt(path, skiprows=1)
            vgs, ids, gm, gds, cgg, cgd, vth, vdss = (data[:, index] for index in (0, 1, 2, 3, 4, 5, 6, 7))
            for index in range(len(vgs)):
                if ids[index] <= 1e-12 or gm[index] <= 0:
                    continue
                rows.append([length, abs(vgs[index]), ids[index] / WIDTH_UM, gm[index] / ids[index],
                             gm[index] / (2 * math.pi * cgg[index]) / 1e9, gm[index] / gds[index], vth[index], vdss[index],
                             cgg[index] / WIDTH_UM * 1e15, abs(cgd[index]) / WIDTH_UM * 1e15])
    if out:
        out.parent.mkdir(parents=True, exist_ok=True)
        with out.open("w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(COLUMNS)
            writer.writerows(rows)
    return rows


def load(path):
    with Path(path).open() as handle:
        reader = csv.reader(handle)
        if next(reader) != COLUMNS:
            raise ValueError(f"{path} is not a gm/ID table")
        return np.array([[float(value) for value in row] for row in reader])


def size(table, length, gm_id, current):
    """Interpolate one L's curve at a gm/ID and scale it to a drain current."""
    rows = table[np.isclose(table[:, 0], length)]
    if not len(rows):
        raise ValueError(f"no curve at L = {length} um; the table has {sorted(set(table[:, 0]))}")
    rows = rows[np.argsort(rows[:, 3])]
    if not rows[0, 3] <= gm_id <= rows[-1, 3]:
        raise ValueError(f"gm/ID {gm_id} lies outside {rows[0, 3]:.1f} to {rows[-1, 3]:.1f} at L = {length} um")
    value = {name: float(np.interp(gm_id, rows[:, 3], rows[:, index])) for index, name in enumerate(COLUMNS)}
    width = current / value["id_per_um"]
    return {"w_um": width, "vgs": value["vgs"], "vth": value["vth"], "vdsat": value["vdsat"], "ft_ghz": value["ft_ghz"],
            "gm_ms": gm_id * current * 1e3, "gm_gds": value["gm_gds"], "cgg_ff": value["cgg_ff_per_um"] * width,
            "cgd_ff": value["cgd_ff_per_um"] * width}


def main(argv=None):
    parser = argparse.ArgumentParser(description="gm/ID tables of the kit's 1.2 V MOS devices, and sizing look-ups on them.")
    commands = parser.add_subparsers(dest="command", required=True)
    make = commands.add_parser("tables", help="sweep both devices into CSV tables")
    make.add_argument("--out", type=Path, default=Path("build/gmid"))
    make.add_argument("--corner", default="tt")
    make.add_argument("--temp", type=float, default=27.0)
    look = commands.add_parser("size", help="width and operating point for one device")
    look.add_argument("device", choices=["nmos", "pmos"])
    look.add_argument("--l", type=float, required=True, help="gate length, um")
    look.add_argument("--gmid", type=float, required=True, help="gm/ID, 1/V")
    look.add_argument("--id", type=float, required=True, help="drain current, A")
    look.add_argument("--tables", type=Path, default=Path("build/gmid"))
    args = parser.parse_args(argv)

    if args.command == "tables":
        for device in ("lv_nmos", "lv_pmos"):
            rows = sweep(device, args.corner, args.temp, args.out / f"{device.split('_')[1]}_{args.corner}.csv")
            print(f"{device}: {len(rows)} points at {len(LENGTHS_UM)} lengths")
        return 0
    table = load(args.tables / f"{args.device}_tt.csv")
    for name, value in size(table, args.l, args.gmid, args.id).items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
