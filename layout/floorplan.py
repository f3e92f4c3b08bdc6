import re
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
KINDS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "rppd": "rppd", "rhigh": "rhigh",
         "rsil": "rsil", "cap_cmim": "cmim"}
ROLES = {"nmos": ("d", "g", "s"), "pmos": ("d", "g", "s"), "rppd": ("a", "b"), "rhigh": ("a", "b"),
         "rsil": ("a", "b"), "cmim": ("top", "bottom")}


@dataclass
class Plan:
    """Placement groups of one drawn cell, read against its schematic."""

    top: str
    schematics: list
    row_a: list                 # [(group, [instance, ...])], left to right
    row_b: list
    caps_below: list
    caps_above: list
    nwell_groups: set = field(default_factory=set)
    align_b: dict = field(default_factory=dict)      # {row B group: (row A group, offset)}
    caps_align: dict = field(default_factory=dict)   # {"below" or "above": (row A group, offset)}
    quiet_nets: set = field(default_factory=set)     # thin low tracks with clear space above
    lo_nets: set = field(default_factory=set)        # lanes of their own at the top of the channel
    matched: list = field(default_factory=list)      # net sets whose tracks share one span

    @property
    def out(self):
        return ROOT / "build" / "gds" / f"{self.top}.gds"


# PLACEMENT GROUPS
# Rows run left to right. A name that appears k times is split into k parallel units of
# equal size, and "dummy" takes the size of its nearest neighbour with all terminals on
# the group's rail. Row A holds the NMOS devices under the routing channel, row B the PMOS
# and the resistors above it (drawn mirrored, so every gate faces the channel).

# CORE
# The LO nets keep tracks of their own at the top of the channel, clear of the rest: LO coupled
# into the RF path meets the RF pair's third-order term and reads as a second-order term at the
# IF. Row B starts the mixer's gate level and the balun's loads no further left than the row A
# groups named, so that their tracks stay short. The balun's outputs share one span of the
# channel, so that their tracks load them equally.
CORE = Plan(
    top="nemix_core",
    schematics=[ROOT / "cells" / name for name in ("core.sp", "rf_balun.sp", "mixer.sp")],
    row_a=[
        ("mixer_tail", ["xmixer.xmgate", "xmixer.xmtr", "xmixer.xmts", "xmixer.xmtd", "xmixer.xmt"]),
        ("mixer_pair", ["dummy", "xmixer.xm1", "xmixer.xm2", "xmixer.xm2", "xmixer.xm1", "dummy"]),
        ("switch_quad", ["dummy", "xmixer.xs1", "xmixer.xs2", "xmixer.xs4", "xmixer.xs3",
                         "xmixer.xs3", "xmixer.xs4", "xmixer.xs2", "xmixer.xs1", "dummy"]),
        ("balun_pair", ["dummy", "xbalun.xm1", "xbalun.xm2", "xbalun.xm2", "xbalun.xm1", "dummy"]),
        ("balun_tail", ["xbalun.xmt", "xbalun.xmd"]),
    ],
    row_b=[
        ("gate_level", ["xmixer.xrgp", "xmixer.xrgn", "xmixer.xrts"]),
        ("bleed", ["ntap", "dummy", "xmixer.xmbp", "xmixer.xmbn", "xmixer.xmbd",
                   "xmixer.xmbn", "xmixer.xmbp", "dummy", "ntap"]),
        ("lo_bias", ["xmixer.xrlt", "xmixer.xrlb", "xmixer.xrlop", "xmixer.xrlon"]),
        ("mixer_loads", ["dummy", "xmixer.xrlp", "xmixer.xrln", "xmixer.xrln", "xmixer.xrlp", "dummy"]),
        ("balun_loads", ["dummy", "xbalun.xrlp", "xbalun.xrln", "xbalun.xrln", "xbalun.xrlp", "dummy"]),
        ("balun_gate_feed", ["xbalun.xrgi", "xbalun.xrgr"]),
    ],
    caps_below=["xmixer.xcts", "xbalun.xcd", "xbalun.xcg", "xbalun.xcc"],
    caps_above=["xcrp", "xcrn", "xclp", "xcln"],
    nwell_groups={"bleed"},
    align_b={"gate_level": ("mixer_pair", -8.0), "balun_loads": ("balun_pair", 0.0)},
    caps_align={"below": ("mixer_tail", 2.0), "above": ("mixer_pair", -6.0)},
    quiet_nets={"xmixer.drain_p", "xmixer.drain_n"},
    lo_nets={"mix_lo_p", "mix_lo_n", "lo_p", "lo_n", "xmixer.lo_bias"},
    matched=[("balun_p", "balun_n")],
)

# LO BALUN
# The pair is ABBA with a dummy at each end and the loads interleaved above it, so outp and outn
# share one span of the channel and end at the same port edge. No MIM lands on an output track,
# and the MIMs take the two sides in the order that gave the smallest cell.
LO_BALUN = Plan(
    top="lo_balun",
    schematics=[ROOT / "cells" / "lo_balun.sp"],
    row_a=[
        ("pair", ["dummy", "xm1", "xm2", "xm2", "xm1", "dummy"]),
        ("tail", ["xmt", "xmd"]),
        ("level", ["xmlevel"]),
    ],
    row_b=[
        ("loads", ["dummy", "xrl1", "xrl2", "xrl2", "xrl1", "dummy"]),
        ("gate_feed", ["xrgp", "xrgn"]),
        ("level_chain", ["xrlevel_top", "xrlevel_drop"]),
        ("termination", ["xrterm"]),
    ],
    caps_below=["xclevel", "xcc", "xcs", "xctail"],
    caps_above=["xcgnd", "xctg"],
    align_b={"loads": ("pair", 0.0)},
    caps_align={"below": ("pair", 0.0), "above": ("pair", 0.0)},
    matched=[("outp", "outn")],
)

PLANS = [CORE, LO_BALUN]

PTAP_TILE = ("ptap1", {"w": 10.0, "l": 1.0})
VIAS = {
    "via_m1_m2": {"b_layer": "Metal1", "t_layer": "Metal2", "vn_columns": 1, "vn_rows": 2},
    "via_m1_m3": {"b_layer": "Metal1", "t_layer": "Metal3", "vn_columns": 1, "vn_rows": 1},
    "via_m1_m5": {"b_layer": "Metal1", "t_layer": "Metal5", "vn_columns": 1, "vn_rows": 1},
    "via_m2_m3": {"b_layer": "Metal2", "t_layer": "Metal3", "vn_columns": 1, "vn_rows": 1},
    "via_m2_m5": {"b_layer": "Metal2", "t_layer": "Metal5", "vn_columns": 1, "vn_rows": 1},
    "via_m3_m4": {"b_layer": "Metal3", "t_layer": "Metal4", "vn_columns": 1, "vn_rows": 1},
    "via_m4_m5": {"b_layer": "Metal4", "t_layer": "Metal5", "vn_columns": 1, "vn_rows": 1},
    "via_m5_tm1": {"b_layer": "Metal5", "t_layer": "TopMetal1", "vn_columns": 2, "vn_rows": 2},
    "via_m4_tm1": {"b_layer": "Metal4", "t_layer": "TopMetal1", "vn_columns": 2, "vn_rows": 2},
}
DUMMY_NET = {"nmos": "vss", "pmos": "vdd", "rppd": "vss", "rhigh": "vss", "rsil": "vss"}


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumk])?", text.strip().lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2) or "", 1.0)


def um(text_or_value):
    number = value(text_or_value) if isinstance(text_or_value, str) else text_or_value
    return round(number * 1e6, 4)


def read_subcircuits(paths):
    """{name: (ports, [(instance, nets, model, params)])} of every .subckt in the files."""
    subcircuits, current = {}, None
    for path in paths:
        for raw in Path(path).read_text().splitlines():
            line = raw.split("$")[0].strip()
            if not line or line.startswith("*"):
                continue
            words = line.split()
            head = words[0].lower()
            if head == ".subckt":
                current = words[1]
                subcircuits[current] = (words[2:], [])
            elif head == ".ends":
                current = None
            elif current and head.startswith("x"):
                params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
                plain = [word for word in words[1:] if "=" not in word]
                subcircuits[current][1].append((words[0], plain[:-1], plain[-1], params))
    return subcircuits


def flatten(plan):
    """{path: (kind, {role: net}, params)} of every kit device under the plan's top cell."""
    subcircuits, top = read_subcircuits(plan.schematics), plan.top
    devices = {}

    def walk(name, prefix, mapping):
        ports, instances = subcircuits[name]
        for instance, nets, model, params in instances:
            path = prefix + instance
            local = [mapping.get(net, prefix + net) for net in nets]
            if model in subcircuits:
                walk(model, path + ".", dict(zip(subcircuits[model][0], local)))
            elif model in KINDS:
                kind = KINDS[model]
                devices[path] = (kind, dict(zip(ROLES[kind], local)), params)

    walk(top, "", {port: port for port in subcircuits[top][0]})
    return devices


def ports(plan):
    return read_subcircuits(plan.schematics)[plan.top][0]


def variant(kind, params, split=1):
    """(kind, PCell parameters) of one of `split` equal parallel units of a device."""
    if kind in ("nmos", "pmos"):
        ng = int(params.get("ng", 1))
        if ng % split:
            raise ValueError(f"ng={ng} does not split into {split} units")
        return kind, {"w": um(value(params["w"]) / split), "l": um(params["l"]), "ng": ng // split}
    if kind in ("rppd", "rhigh", "rsil"):
        return kind, {"w": um(value(params["w"]) / split), "l": um(params["l"])}
    if kind == "cmim":
        return kind, {"w": um(params["w"]), "l": um(params["l"])}
    raise ValueError(kind)


def dummy_variant(kind, unit):
    if kind in ("nmos", "pmos"):
        finger = unit["w"] / unit["ng"]
        return kind, {"w": round(2 * finger, 4), "l": unit["l"], "ng": 2}
    return kind, dict(unit)


def tap_variant(kind, height):
    return kind, {"w": 1.0, "l": round(height, 2)}


def cell_name(kind, parameters):
    text = "_".join(f"{key}{parameters[key]:g}" for key in sorted(parameters))
    return f"{kind}_{text}".replace(".", "p")


def units(plan, devices=None):
    """[(row, group, [(path or marker, kind, parameters, {role: net})])], in placement order."""
    devices = devices or flatten(plan)
    rows = []
    for row, groups in (("A", plan.row_a), ("B", plan.row_b)):
        for group, names in groups:
            counts = {name: names.count(name) for name in names}
            placed = []
            for index, name in enumerate(names):
                if name in ("dummy", "ntap"):
                    placed.append([name, None, None, None])
                    continue
                kind, nets, params = devices[name]
                placed.append([name, *variant(kind, params, counts[name]), nets])
            for index, entry in enumerate(placed):
                if entry[0] != "dummy":
                    continue
                neighbours = sorted((abs(other - index), other) for other, item in enumerate(placed)
                                    if item[0] not in ("dummy", "ntap"))
                kind, unit = placed[neighbours[0][1]][1:3]
                kind, parameters = dummy_variant(kind, unit)
                entry[1:] = [kind, parameters, {role: DUMMY_NET[kind] for role in ROLES[kind]}]
            for entry in placed:
                if entry[0] == "ntap":
                    finger = max(item[2]["w"] / item[2]["ng"] for item in placed if item[1] == "pmos")
                    entry[1:] = [*tap_variant("ntap1", finger), {"tap": "vdd"}]
            rows.append((row, group, [tuple(entry) for entry in placed]))
    for row, names in (("below", plan.caps_below), ("above", plan.caps_above)):
        placed = []
        for name in names:
            kind, nets, params = devices[name]
            placed.append((name, *variant(kind, params), nets))
        rows.append((row, "caps_" + row, placed))
    return rows


def check_coverage(plan):
    """Every kit device of the schematic is placed at least once."""
    devices = flatten(plan)
    placed = {entry[0] for _, _, entries in units(plan, devices) for entry in entries}
    missing = sorted(set(devices) - placed)
    if missing:
        raise SystemExit(f"devices of {plan.top} with no place in the floorplan: {', '.join(missing)}")
