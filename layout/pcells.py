import atexit
import os
import shutil
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import floorplan  # noqa: E402

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
sys.path += [str(KIT), str(KIT / "pycell4klayout-api" / "source" / "python")]

# The kit's PCell library writes its preprocessed modules under one fixed name in the temporary
# folder and removes them again, so two builds at once (the planted faults) would race on that
# file. Each run gets a folder of its own.
tempfile.tempdir = tempfile.mkdtemp(prefix="nemix-pcells-")
atexit.register(shutil.rmtree, tempfile.tempdir, True)

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

OUT = floorplan.ROOT / "build" / "pcells"


def text(number):
    return f"{number:g}u"


def pcell_parameters(kind, parameters):
    if kind in ("nmos", "pmos"):
        return {"w": text(parameters["w"]), "l": text(parameters["l"]), "ng": parameters["ng"]}
    if kind in ("rppd", "rhigh", "rsil", "cmim", "ptap1", "ntap1"):
        return {"w": text(parameters["w"]), "l": text(parameters["l"])}
    return dict(parameters)


def write(kind, parameters, name):
    layout = db.Layout()
    layout.dbu = 0.001
    device = layout.create_cell(kind, "SG13_dev", pcell_parameters(kind, parameters))
    if device is None:
        raise SystemExit(f"SG13_dev has no PCell {kind}")
    top = layout.create_cell(name)
    top.insert(db.CellInstArray(device.cell_index(), db.Trans()))
    top.flatten(True)
    path = OUT / f"{name}.gds"
    layout.write(str(path))
    return path


def variants():
    found = {}
    for plan in floorplan.PLANS:
        for _, _, entries in floorplan.units(plan):
            for _, kind, parameters, _ in entries:
                found[floorplan.cell_name(kind, parameters)] = (kind, parameters)
    kind, parameters = floorplan.PTAP_TILE
    found[floorplan.cell_name(kind, parameters)] = (kind, parameters)
    for name, parameters in floorplan.VIAS.items():
        found[name] = ("via_stack", parameters)
    return found


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    for plan in floorplan.PLANS:
        floorplan.check_coverage(plan)

    # One variant at a time: the kit's PCell code is not safe to run in parallel.
    for name, (kind, parameters) in sorted(variants().items()):
        write(kind, parameters, name)
        print(f"pcell {name}")


if __name__ == "__main__":
    main()
