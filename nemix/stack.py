import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from .measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC_CELLS = ["coil.sp", "lna.sp", "bias.sp", "nemix.sp"]       # the netlist holds the drawn cells
MOS = {"sg13_lv_nmos": "nsg13_lv_nmos", "sg13_lv_pmos": "nsg13_lv_pmos"}
DRAWN = {"xcore": "core", "xlob": "lo_balun"}     # extracted cells, whose devices are renumbered
LEAST_CURRENT = 1e-6      # below this a finger is a dummy or off at the operating point
START_UP = re.compile(r"\.xm_start\d+$")      # leakers that only act when the LNA loop is off
# The power-down switches in series with a rail or a mirror path run in triode by design; the
# power_down bench prints their drops.
POWER_SWITCH = re.compile(r"\.xsw_\w+$")


# NETLIST

def read_subcircuits(texts):
    """{name: (ports, [(instance, nets, model)])} of every .subckt in the texts."""
    subcircuits, current = {}, None
    for text in texts:
        lines = []
        for raw in text.splitlines():
            line = raw.split("$")[0].rstrip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
        for line in lines:
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            head = words[0].lower()
            if head == ".subckt":
                current = words[1].lower()
                subcircuits[current] = ([word.lower() for word in words[2:] if "=" not in word], [])
            elif head == ".ends":
                current = None
            elif current and head[0] == "x":
                plain = [word.lower() for word in words[1:] if "=" not in word]
                subcircuits[current][1].append((head, plain[:-1], plain[-1]))
    return subcircuits


def mos_devices(subcircuits, top="nemix", instance="xdut"):
    """[(path, kind, drain, gate, source)] of every MOS under the top cell, with net names
    relative to the top cell and dots turned into underscores below its blocks."""
    devices = []

    def walk(name, prefix, mapping):
        if name not in subcircuits:
            raise MeasureError(f"no subcircuit {name} in the netlist")
        ports, instances = subcircuits[name]
        for child, nets, model in instances:
            local = [mapping.get(net, prefix + net) for net in nets]
            if model in MOS:
                devices.append((prefix + child, model, *local[:3]))
            elif model in subcircuits:
                walk(model, prefix + child + ".", dict(zip(subcircuits[model][0], local)))

    walk(top, "", {port: port for port in subcircuits[top][0]})
    return [(path, kind, *(net_name(net) for net in nets)) for path, kind, *nets in devices]


def net_name(net):
    block, _, rest = net.partition(".")
    return f"{block}.{rest.replace('.', '_')}" if rest else net


def probe(path, kind, parameter):
    return f"@n.{instance_path(path)}.{MOS[kind]}[{parameter}]"


def instance_path(path):
    return "xdut." + path


# DECK

def deck(header, netlist, window, settle, stop, nodesets=()):
    subcircuits = read_subcircuits([Path(netlist).read_text()] +
                                   [(ROOT / "cells" / name).read_text() for name in SCHEMATIC_CELLS])
    devices = mos_devices(subcircuits)
    if not devices:
        raise MeasureError("the chain holds no MOS device")
    lines = ["nemix stack headroom, chain with the LO running",
             f".include {header}", f".include {netlist}"]
    lines += [f".include {ROOT / 'cells' / name}" for name in SCHEMATIC_CELLS]
    lines += [".param rf_dbm=-50 lo_dbm=0",
              f".include {ROOT / 'benches' / 'chain_sources.sp'}"]
    lines += [f".nodeset v({node})={value:.9g}" for node, value in nodesets]
    if window:
        lines += [f".tran 10p {stop} 0 10p", ".save v(if_p) v(if_n)"]
        lines += [f".save {probe(path, kind, 'vds')} {probe(path, kind, 'vdss')}" for path, kind, *_ in devices]
    lines += [".control", "set num_threads=1", "op", "set filetype=ascii", "write stack_op.raw"]
    for index, (path, kind, *_) in enumerate(devices):
        lines.append(f"let vds{index} = {probe(path, kind, 'vds')}")
        lines.append(f"let vdss{index} = {probe(path, kind, 'vdss')}")
        lines.append(f"let ids{index} = {probe(path, kind, 'ids')}")
        lines.append(f'echo "op {index} $&vds{index} $&vdss{index} $&ids{index}"')
    if window:
        lines.append("run")
        for index, (path, kind, *_) in enumerate(devices):
            lines.append(f"let margin = abs({probe(path, kind, 'vds')}) - abs({probe(path, kind, 'vdss')})")
            lines.append(f"meas tran least{index} min margin from={settle} to={stop}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", devices


def node_voltages(path):
    """[(node, volts)] of every node voltage in an ASCII raw file of one operating point."""
    lines = Path(path).read_text().splitlines()
    try:
        start = lines.index("Variables:")
        end = lines.index("Values:")
    except ValueError:
        raise MeasureError(f"{path} is not an ASCII raw file") from None
    names = [line.split() for line in lines[start + 1:end]]
    values = " ".join(lines[end + 1:]).split()[1:]
    if len(values) != len(names):
        raise MeasureError(f"{path} holds {len(values)} values for {len(names)} vectors")
    found = []
    for words, value in zip(names, values):
        match = re.fullmatch(r"v\(([^)#]+)\)", words[1]) if len(words) == 3 and words[2] == "voltage" else None
        if match:
            found.append((match.group(1), float(value)))
    return found


def parse_log(text, devices, window):
    at_op, least = {}, {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 5 and words[0] == "op":
            try:
                at_op[int(words[1])] = tuple(float(word) for word in words[2:])
            except ValueError:
                raise MeasureError(f"unreadable operating point line: {line}") from None
        match = re.match(r"\s*least(\d+)\s*=\s*(\S+)", line)
        if match:
            least[int(match.group(1))] = float(match.group(2))
    missing = [devices[index][0] for index in range(len(devices)) if index not in at_op]
    if missing:
        raise MeasureError(f"no operating point for {', '.join(missing[:5])}")
    if window:
        missing = [path for index, (path, *_) in enumerate(devices) if index not in least]
        if missing:
            raise MeasureError(f"no window margin for {', '.join(missing[:5])}")
    return at_op, least


def simulate(folder, text, name):
    (folder / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True, timeout=1800)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"^Error", done.stdout + done.stderr, re.MULTILINE):
        raise MeasureError(f"ngspice failed; see {name}.log")
    return done


def fallback(done):
    return "Transient op started" in done.stdout + done.stderr


# FIGURES

def margins(devices, at_op, least):
    """[(margin in V, label)] of every device that carries current, grouped by terminal nets."""
    groups = {}
    for index, (path, kind, drain, gate, source) in enumerate(devices):
        vds, vdss, ids = at_op[index]
        if abs(ids) < LEAST_CURRENT or START_UP.search(path) or POWER_SWITCH.search(path):
            continue
        margin = least.get(index, abs(vds) - abs(vdss))
        block = DRAWN.get(path.split(".")[0])
        if block:
            terminals = sorted((drain, source))
            label = f"{block} {kind[8:]} d/s {terminals[0]} {terminals[1]}, g {gate}"
        else:
            label = path
        count, worst = groups.get(label, (0, margin))
        groups[label] = (count + 1, min(worst, margin))
    return sorted((worst, label, count) for label, (count, worst) in groups.items())


def currents(devices, at_op):
    """Mixer tail and bleed currents in A, by the nets their fingers sit on."""
    tail = bleed = 0.0
    for index, (path, kind, drain, gate, source) in enumerate(devices):
        ids = abs(at_op[index][2])
        ends = {drain, source}
        if kind == "sg13_lv_nmos" and "xcore.xmixer_tail" in ends and gate == "xcore.xmixer_tail_gate":
            tail += ids
        if kind == "sg13_lv_pmos" and gate == "ib_bleed" and ends & {"xcore.xmixer_drain_p", "xcore.xmixer_drain_n"}:
            bleed += ids
    if tail <= 0 or bleed <= 0:
        raise MeasureError("the mixer's tail or bleed devices were not found by their nets")
    return tail, bleed


def main(argv=None):
    parser = argparse.ArgumentParser(description="Least VDS - VDSAT of every device of the chain and the mixer's bleed ratio.")
    parser.add_argument("--op-only", action="store_true", help="operating point only: currents and bleed ratio")
    parser.add_argument("--settle", default="20n")
    parser.add_argument("--stop", default="120n")
    args = parser.parse_args(argv)
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        print(f"Error: stack: {error.args[0]} is not set", file=sys.stderr)
        return 1
    window = not args.op_only
    try:
        text, devices = deck(header, netlist, window, args.settle, args.stop)
        done = simulate(folder, text, "stack")
        if fallback(done):
            # A transient operating point may leave a node wherever the ramp left it. Its
            # solution is only taken as the start of a second, plain Newton solution, which
            # must then converge by itself.
            nodes = node_voltages(folder / "stack_op.raw")
            print(f"the operating point took the transient fallback; solved again from it with "
                  f"{len(nodes)} nodesets (stack_retry.log)", file=sys.stderr)
            text, devices = deck(header, netlist, window, args.settle, args.stop, nodes)
            done = simulate(folder, text, "stack_retry")
            if fallback(done):
                raise MeasureError("the operating point converged only by ngspice's transient fallback, "
                                   "also from the fallback's own solution; see stack.log and stack_retry.log")
        at_op, least = parse_log(done.stdout, devices, window)
        tail, bleed = currents(devices, at_op)
        print(f"mixer_tail_ma = {tail * 1e3:.6g}")
        print(f"mixer_bleed_ma = {bleed * 1e3:.6g}")
        print(f"bleed_ratio = {bleed / tail:.6g}")
        if window:
            ranked = margins(devices, at_op, least)
            for worst, label, count in ranked:
                print(f"VDS - VDSAT {worst * 1e3:8.1f} mV  {label} ({count})", file=sys.stderr)
            print(f"headroom_mv = {ranked[0][0] * 1e3:.6g}")
    except (MeasureError, subprocess.TimeoutExpired, OSError) as error:
        print(f"Error: stack: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
