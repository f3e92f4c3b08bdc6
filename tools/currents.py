#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from nemix import stack  # noqa: E402

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"]


def currents(folder):
    netlist = folder / "cells.spice"
    texts = [netlist.read_text()] + [(ROOT / "cells" / name).read_text() for name in stack.SCHEMATIC_CELLS]
    devices = stack.mos_devices(stack.read_subcircuits(texts))
    at_op, _ = stack.parse_log((folder / "stack.log").read_text(), devices, window=False)
    total = {"lna": 0.0, "rf_balun": 0.0, "lo_balun": 0.0, "mixer_tail": 0.0, "bleed": 0.0, "bias": 0.0}
    for index, (path, kind, drain, gate, source) in enumerate(devices):
        ids = abs(at_op[index][2])
        ends = {drain, source}
        if path == "xlna.xm1":
            total["lna"] += ids
        elif kind == "sg13_lv_nmos" and ends == {"xlob.tail", "vss"}:
            total["lo_balun"] += ids
        elif kind == "sg13_lv_nmos" and ends == {"xcore.xbalun_tail", "vss"}:
            total["rf_balun"] += ids
        elif kind == "sg13_lv_nmos" and ends == {"xcore.xmixer_tail", "vss"}:
            total["mixer_tail"] += ids
        elif kind == "sg13_lv_pmos" and gate == "ib_bleed" and ends & {"xcore.xmixer_drain_p", "xcore.xmixer_drain_n"}:
            total["bleed"] += ids
        elif path.startswith("xbias.") and kind == "sg13_lv_pmos" and "vdd" in ends:
            total["bias"] += ids
    return {name: value * 1e3 for name, value in total.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Block currents in mA at each corner, from the headroom bench's operating point.")
    parser.add_argument("--runs", type=Path, default=ROOT / "build" / "signoff" / "nemix" / "spec" / "headroom")
    args = parser.parse_args(argv)
    names = ["lna", "rf_balun", "lo_balun", "mixer_tail", "bleed", "bias"]
    print("corner " + " ".join(names))
    for corner in CORNERS:
        folder = args.runs / corner
        if not (folder / "stack.log").is_file():
            raise SystemExit(f"no headroom run at {corner} in {args.runs}")
        values = currents(folder)
        print(corner + " " + " ".join(f"{values[name]:.3f}" for name in names))
    return 0


if __name__ == "__main__":
    sys.exit(main())
