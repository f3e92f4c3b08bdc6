import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import floorplan  # noqa: E402

PCELLS = floorplan.ROOT / "build" / "pcells"

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal1": (126, 0), "NWell": (31, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
PIN_LAYERS = {"Metal1": (8, 2), "Metal4": (50, 2)}

# RULES AND PITCHES
UNIT_GAP = 0.75                 # between the units of a group, clears pSD.b
GROUP_GAP = 3.0                 # between groups, holds a substrate-tie riser
RESISTOR_GAP = 1.2
RISER = {"Metal3": 0.28, "Metal5": 0.3, "TopMetal1": 2.0}
SPACE = {"Metal3": 0.22, "Metal4": 0.6, "Metal5": 0.25, "TopMetal1": 1.7}
WIDE_NETS = {"vdd", "vss"}
TRACK = {"wide": 1.2, "narrow": 0.5, "low": 0.3}
LOW_SPACE = 2.0                 # above a quiet track and below the LO lanes
LANDING = {"Metal3": "via_m3_m4", "Metal5": "via_m4_m5", "TopMetal1": "via_m4_tm1"}

# Row A rises to the channel on Metal3 and row B comes down on Metal5, so the two rows
# never meet on one layer. Both plates of every MIM come to the channel on TopMetal1.
RISER_LAYER = {"A": "Metal3", "B": "Metal5"}
PAD = {("Metal1", "Metal3"): "via_m1_m3", ("Metal2", "Metal3"): "via_m2_m3",
       ("Metal1", "Metal5"): "via_m1_m5", ("Metal2", "Metal5"): "via_m2_m5"}

CAP_GAP = 4.0
TAB_CLEARANCE = RISER["TopMetal1"] + SPACE["TopMetal1"] + 1.2

library = None
loaded = {}


def pcell(name):
    if name not in loaded:
        source = gdstk.read_gds(str(PCELLS / f"{name}.gds"))
        cell = source.top_level()[0]
        library.add(cell)
        loaded[name] = cell
    return loaded[name]


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)), **layer_spec(LAYERS[layer])))


def layer_spec(pair):
    return {"layer": pair[0], "datatype": pair[1]}


def place(cell, name, x, y):
    cell.add(gdstk.Reference(pcell(name), (x, y)))

    # A lone via pad is below the least metal area, so every inner layer of a stack gets
    # a short bar along the riser direction.
    if name in floorplan.VIAS:
        parameters = floorplan.VIAS[name]
        stack = METALS[METALS.index(parameters["b_layer"]) + 1:METALS.index(parameters["t_layer"])]
        for layer in stack:
            if layer in ("Metal2", "Metal3", "Metal4"):
                rect(cell, layer, x - 0.1, y - 0.38, x + 0.1, y + 0.38)


class Unit:
    """One placed PCell with its contacts, straps and riser pads, in local coordinates."""

    counter = 0

    def __init__(self, label, riser="Metal3"):
        Unit.counter += 1
        self.riser = riser
        self.cell = gdstk.Cell(f"u{Unit.counter}_{label.replace('.', '_')}")
        library.add(self.cell)
        self.pins = []           # (net, x, y, layer)
        self.left = self.right = self.bottom = self.top = 0.0

    def pin(self, net, x, y, layer=None):
        self.pins.append((net, x, y, layer or self.riser))

    def pad(self, net, x, y, bottom):
        place(self.cell, PAD[(bottom, self.riser)], x, y)
        self.pin(net, x, y)


# MOS UNIT
def mos_unit(label, kind, parameters, nets, riser, quiet=()):
    unit = Unit(label, riser)
    w, length, ng = parameters["w"], parameters["l"], parameters["ng"]
    finger = round(w / ng, 4)
    pitch = length + 0.38
    place(unit.cell, floorplan.cell_name(kind, parameters), 0, 0)
    strips = [0.15 + index * pitch for index in range(ng + 1)]
    gates = [0.34 + length / 2 + index * pitch for index in range(ng)]
    level = {"s": round(0.3 * finger, 3), "d": round(0.7 * finger, 3)}
    # Under a finger of 1 um the drain pad would crowd the gate bar, so the bar rises.
    gate_y = max(finger + 0.36, level["d"] + 0.67)

    # source and drain straps
    for role in ("s", "d"):
        columns = [x for index, x in enumerate(strips) if (index % 2 == 0) == (role == "s")]
        for x in columns:
            place(unit.cell, "via_m1_m2", x, level[role])
        rect(unit.cell, "Metal2", columns[0] - 0.1, level[role] - 0.2, columns[-1] + 0.1, level[role] + 0.2)

    # Risers run side by side through the channel, so on devices of three fingers or more
    # they keep one and a half finger pitches apart (source, gate over a finger, drain) to
    # cut the coupling between drain and source nets.
    slots = {"s": [], "d": [], "g": []}
    if ng >= 3:
        for index in range(0, ng + 1, 6):
            slots["s"].append(strips[index])
            if index + 3 <= ng:
                slots["d"].append(strips[index + 3])
        # A quiet drain that comes down from row B crosses the whole channel. It then keeps
        # one source riser, at the first strip, and its gate riser stands past the last strip.
        if nets["d"] in quiet and riser == "Metal5":
            slots["s"] = slots["s"][:1]
            slots["g"].append(strips[-1] + 1.5 * pitch)
        else:
            slots["g"].append(strips[0] + 1.5 * pitch)
    else:
        for index, x in enumerate(strips):
            role = ("s", "d", "g", None)[index % 4]
            if role:
                slots[role].append(x)
        if not slots["g"]:
            slots["g"].append(strips[-1] + pitch)
    for role in ("s", "d"):
        for x in slots[role]:
            unit.pad(nets[role], x, level[role], "Metal2")
    gate_x = slots["g"][0]

    # gate contact: the PCell leaves the fingers as bare poly
    right = max(gates[-1] + length / 2, gate_x + 0.2)
    rect(unit.cell, "GatPoly", min(0.34, gates[0] - 0.16), finger + 0.12, max(right, gates[-1] + 0.16), gate_y + 0.15)
    for x in gates:
        rect(unit.cell, "Cont", x - 0.08, gate_y - 0.08, x + 0.08, gate_y + 0.08)
    rect(unit.cell, "Metal1", gates[0] - 0.13, gate_y - 0.13, max(gates[-1], gate_x) + 0.15, gate_y + 0.13)
    unit.pad(nets["g"], gate_x, gate_y, "Metal1")

    unit.right = max(0.3 + ng * pitch, gate_x + 0.35)
    unit.bottom, unit.top = -0.31, gate_y + 0.3
    return unit


# RESISTOR UNIT
def resistor_unit(label, kind, parameters, nets, riser):
    unit = Unit(label, riser)
    w, length = parameters["w"], parameters["l"]
    place(unit.cell, floorplan.cell_name(kind, parameters), 0, 0)
    near, far = length + 0.28, -0.28
    unit.pad(nets["a"], w / 2, near, "Metal1")

    # far head: jog aside on Metal2 and rise past the body
    aside = w + 0.5
    place(unit.cell, "via_m1_m3", w / 2, far)
    rect(unit.cell, "Metal3", w / 2 - 0.1, far - 0.38, w / 2 + 0.1, far + 0.38)
    rect(unit.cell, "Metal2", w / 2 - 0.1, far - 0.1, aside + 0.1, far + 0.1)
    unit.pad(nets["b"], aside, far, "Metal2")

    unit.left, unit.right = -0.2, aside + 0.2
    unit.bottom, unit.top = -0.62, length + 0.62
    return unit


# TAP UNIT
def ntap_unit(label, kind, parameters, nets, riser):
    unit = Unit(label, riser)
    place(unit.cell, floorplan.cell_name(kind, parameters), 0, 0)
    unit.pad(nets["tap"], 0.5, parameters["l"] - 0.4, "Metal1")
    unit.left, unit.right = -0.24, 1.24
    unit.bottom, unit.top = -0.24, parameters["l"] + 0.24
    return unit


# MIM UNIT
def cap_unit(label, kind, parameters, nets, riser):
    unit = Unit(label, "TopMetal1")
    size = parameters["w"]
    place(unit.cell, floorplan.cell_name(kind, parameters), 0, 0)
    unit.pin(nets["top"], round(0.3 * size, 2), size - 2.0)

    # bottom plate: a Metal5 tab up to TopMetal1, clear of the top plate
    # On a small MIM the two tabs keep a riser pitch apart.
    bottom_x = max(round(0.75 * size, 2), round(0.3 * size, 2) + 5.0)
    rect(unit.cell, "Metal5", bottom_x - 0.5, size + 0.5, bottom_x + 0.5, size + 3.0)
    place(unit.cell, "via_m5_tm1", bottom_x, size + 2.5)
    unit.pin(nets["bottom"], bottom_x, size + 2.5)
    unit.left, unit.right = -0.6, size + 0.6
    unit.bottom, unit.top = -0.6, size + 3.4
    return unit


BUILDERS = {"nmos": mos_unit, "pmos": mos_unit, "rppd": resistor_unit, "rhigh": resistor_unit,
            "rsil": resistor_unit, "ntap1": ntap_unit, "cmim": cap_unit}


def build_rows(plan):
    """{row: [(group, [(unit, x)])]} with every group placed along its row."""
    rows = {}
    for row, group, entries in floorplan.units(plan):
        units = []
        for name, kind, parameters, nets in entries:
            extra = {"quiet": plan.quiet_nets} if BUILDERS[kind] is mos_unit else {}
            unit = BUILDERS[kind](name, kind, parameters, nets, RISER_LAYER.get(row), **extra)
            unit.kind = kind
            units.append(unit)
        rows.setdefault(row, []).append((group, units))
    placed, starts = {}, {}
    for row in ("A", "B"):
        x, placed[row] = 0.0, []
        for group, units in rows[row]:
            if row == "B" and group in plan.align_b:
                anchor, offset = plan.align_b[group]
                x = max(x, starts[anchor] + offset)
            starts[group] = x
            positions = []
            gap = RESISTOR_GAP if any(unit.kind in ("rppd", "rhigh", "rsil") for unit in units) else UNIT_GAP
            for unit in units:
                positions.append((unit, x - unit.left))
                x += unit.right - unit.left + gap
            placed[row].append((group, positions))
            x += GROUP_GAP - gap
    # The caps below slide right until none of their tabs runs beside a tab from above, and
    # no cap lands its tab beside a device pin of the same narrow net, whose vias would meet on one
    # track (the wide rails take both).
    taken = []
    row_pins = [(net, x + pin_x) for row in ("A", "B") for _, positions in placed[row]
                for unit, x in positions for net, pin_x, *_ in unit.pins if net not in WIDE_NETS]
    for row in ("above", "below"):
        anchor, offset = plan.caps_align[row]
        x, placed[row] = max(0.0, starts[anchor] + offset), []
        group, units = rows[row][0]
        positions = []
        for unit in units:
            tabs = [pin[1] for pin in unit.pins]
            same_net = [(pin[1], other) for pin in unit.pins for net, other in row_pins if net == pin[0]]
            while (any(abs(x - unit.left + tab - other) < TAB_CLEARANCE for tab in tabs for other in taken)
                   or any(abs(x - unit.left + tab - other) < TAB_CLEARANCE for tab, other in same_net)):
                x += 0.5
            positions.append((unit, x - unit.left))
            if row == "above":
                taken += [x - unit.left + tab for tab in tabs]
            x += unit.right - unit.left + CAP_GAP
        placed[row].append((group, positions))
    return placed


def group_span(positions):
    return (min(x + unit.left for unit, x in positions), max(x + unit.right for unit, x in positions))


def assign_tracks(plan, nets, base, first):
    """{net: (y, width)} with nets whose spans do not overlap sharing a track, the nets of each set
    in `first` below those of the next and below all others, and the plan's LO nets on lanes of
    their own above everything."""
    def rank(net):
        if net in plan.lo_nets:
            return len(first) + 1
        return next((index for index, group in enumerate(first) if net in group), len(first))
    order = sorted(nets, key=lambda net: (rank(net), nets[net][0], net))
    lanes, tracks = [], {}
    for net in order:
        low, high = nets[net]
        width = TRACK["wide"] if net in WIDE_NETS else TRACK["low"] if net in plan.quiet_nets else TRACK["narrow"]
        for lane in lanes:
            if lane["end"] + 1.5 < low and lane["width"] >= width and lane["lo"] == (net in plan.lo_nets):
                lane["end"] = high
                tracks[net] = lane
                break
        else:
            lane = {"end": high, "width": width, "quiet": net in plan.quiet_nets, "lo": net in plan.lo_nets}
            lanes.append(lane)
            tracks[net] = lane
    y = base
    for index, lane in enumerate(lanes):
        if lane["lo"] and index and not lanes[index - 1]["lo"]:
            y += LOW_SPACE - SPACE["Metal4"]
        y += lane["width"] / 2
        lane["y"] = round(y, 3)
        y += lane["width"] / 2 + (LOW_SPACE if lane["quiet"] or lane["lo"] else SPACE["Metal4"])
    return {net: (lane["y"], lane["width"]) for net, lane in tracks.items()}, y


def check_risers(risers):
    """Stop on any two risers of different nets that come too close on one layer."""
    clashes = []
    for index, (net, layer, x, low, high, width) in enumerate(risers):
        for other, other_layer, other_x, other_low, other_high, other_width in risers[index + 1:]:
            if other == net or other_layer != layer:
                continue
            reach = (width + other_width) / 2 + SPACE[layer]
            if layer == "TopMetal1":
                reach += 1.0
            if abs(x - other_x) < reach and low < other_high + SPACE[layer] and other_low < high + SPACE[layer]:
                clashes.append(f"{net} and {other} on {layer} at x = {x:.2f} and {other_x:.2f}")
    if clashes:
        raise SystemExit("riser clash:\n  " + "\n  ".join(clashes))


def draw(plan):
    global library
    library = gdstk.Library(plan.top, unit=1e-6, precision=1e-9)
    loaded.clear()
    floorplan.check_coverage(plan)
    ports = floorplan.ports(plan)
    top = gdstk.Cell(plan.top)
    library.add(top)
    placed = build_rows(plan)

    # ROW A AND ITS SUBSTRATE TIE
    row_a = [(unit, x) for _, positions in placed["A"] for unit, x in positions]
    tie_a = (-2.4, -1.4)
    span_a = (min(x + unit.left for unit, x in row_a) - 2.0, max(x + unit.right for unit, x in row_a) + 2.0)
    tie_risers_a = [span_a[0] + 1.0] + [group_span(positions)[1] + GROUP_GAP / 2 for _, positions in placed["A"]]
    top_a = max(unit.top for unit, _ in row_a)

    # X EXTENT OF EVERY NET
    pins = []                    # (net, x, local y, row, unit origin y sign, layer)
    for row in ("A", "B", "below", "above"):
        for _, positions in placed[row]:
            for unit, x in positions:
                for net, px, py, layer in unit.pins:
                    pins.append((net, x + px, py, row, unit, layer))
    spans = {}
    for net, x, *_ in pins:
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))
    for x in tie_risers_a:
        low, high = spans["vss"]
        spans["vss"] = (min(low, x), max(high, x))
    for nets in plan.matched:
        low, high = min(spans[net][0] for net in nets), max(spans[net][1] for net in nets)
        for net in nets:
            spans[net] = (low, high)
    for net in ports:
        low, high = spans[net]
        spans[net] = (low - 2.0, max(high, low + 1.0))

    row_b = [(unit, x) for _, positions in placed["B"] for unit, x in positions]
    tie_risers_b = [group_span(placed["B"][0][1])[0] - GROUP_GAP / 2] + \
        [group_span(positions)[1] + GROUP_GAP / 2 for _, positions in placed["B"]]
    for x in tie_risers_b:
        low, high = spans["vss"]
        spans["vss"] = (min(low, x), max(high, x))

    # CHANNEL
    # Quiet nets take the lowest tracks. In the core these are the RF pair drain nodes, so the six
    # row A risers of each stay short and only the two bleed risers cross the channel. Nets that
    # land from a MIM come next, low in the channel, which few Metal5 risers cross.
    cap_nets = {net for net, _, _, _, _, layer in pins if layer == "TopMetal1"}
    tracks, channel_top = assign_tracks(plan, spans, top_a + 1.2, [plan.quiet_nets, cap_nets])
    base_b = channel_top + 1.0 + max(unit.top for unit, _ in row_b)
    tie_b = (base_b + 1.4, base_b + 2.4)

    # UNITS
    origin = {}
    for unit, x in row_a:
        top.add(gdstk.Reference(unit.cell, (x, 0.0)))
        origin[id(unit)] = (x, 0.0, 1)
    for unit, x in row_b:
        top.add(gdstk.Reference(unit.cell, (x, base_b), x_reflection=True))
        origin[id(unit)] = (x, base_b, -1)
    for _, positions in placed["below"]:
        for unit, x in positions:
            y = tie_a[0] - 2.0 - unit.top
            top.add(gdstk.Reference(unit.cell, (x, y)))
            origin[id(unit)] = (x, y, 1)
    for _, positions in placed["above"]:
        for unit, x in positions:
            y = tie_b[1] + 2.0 + unit.top
            top.add(gdstk.Reference(unit.cell, (x, y), x_reflection=True))
            origin[id(unit)] = (x, y, -1)

    # NWELLS
    for group, positions in placed["B"]:
        if group in plan.nwell_groups:
            low, high = group_span(positions)
            depth = max(unit.top for unit, _ in positions)
            rect(top, "NWell", low - 0.6, base_b - depth - 0.4, high + 0.6, base_b + 0.5)

    # SUBSTRATE TIES
    risers = []
    for (low, high), span, riser_x, toward in ((tie_a, span_a, tie_risers_a, 1),
                                               (tie_b, None, tie_risers_b, -1)):
        if span is None:
            span = (min(riser_x) - 1.0, max(max(x + unit.right for unit, x in row_b), max(riser_x)) + 1.0)
        tiles = int((span[1] - span[0]) // 10.0) + 1
        for index in range(tiles):
            place(top, floorplan.cell_name(*floorplan.PTAP_TILE), span[0] + 10.0 * index, low)
        rect(top, "Metal1", span[0] + 0.11, low + 0.08, span[0] + 10.0 * tiles - 0.11, high - 0.08)
        layer = "Metal3" if toward > 0 else "Metal5"
        for x in riser_x:
            place(top, PAD[("Metal1", layer)], x, (low + high) / 2)
            risers.append(("vss", layer, x, (low + high) / 2, tracks["vss"][0]))
    vss_pin = (span_a[0] + 0.5, tie_a[0] + 0.2, span_a[0] + 3.0, tie_a[1] - 0.2)

    # RISERS
    for net, x, local_y, row, unit, layer in pins:
        ox, oy, sign = origin[id(unit)]
        y = oy + sign * local_y
        risers.append((net, layer, x, y, tracks[net][0]))
    risers = [(net, layer, x, min(y, track), max(y, track)) for net, layer, x, y, track in risers]

    # A TopMetal1 landing holds a Metal5 pad, so it slides along its track, on a TopMetal1
    # stub, to a place that no Metal5 riser crosses or lands on, of its own net either: two
    # landings that half overlap break the via spacing.
    landing_x, landings = {}, []
    metal5 = [(net, x, low, high) for net, layer, x, low, high in risers if layer == "Metal5"]
    for index, (net, layer, x, low, high) in enumerate(risers):
        if layer != "TopMetal1":
            landing_x[index] = x
            continue
        y = tracks[net][0]
        crossing = [other_x for other, other_x, other_low, other_high in metal5
                    if other_low - 0.6 < y < other_high + 0.6]
        for step in range(0, 17):
            shift = (step + 1) // 2 * 0.5 * (1 if step % 2 else -1)
            if all(abs(x + shift - other_x) > 0.35 + 0.15 + SPACE["Metal5"] for other_x in crossing):
                break
        else:
            raise SystemExit(f"no landing for {net} near x = {x:.2f}")
        landing_x[index] = x + shift
        landings.append((net, "Metal5", x + shift, y - 0.31, y + 0.31, 0.7))
    check_risers([(*riser, RISER[riser[1]]) for riser in risers] + landings)
    for index, (net, layer, x, low, high) in enumerate(risers):
        half = RISER[layer] / 2
        extend = 0.5 if layer == "TopMetal1" else 0.1
        rect(top, layer, x - half, low - extend, x + half, high + extend)
        y = tracks[net][0]
        if landing_x[index] != x:
            rect(top, "TopMetal1", min(x, landing_x[index]) - 0.82, y - 0.82, max(x, landing_x[index]) + 0.82, y + 0.82)
        place(top, LANDING[layer], landing_x[index], y)

    # TRACKS
    # A track also reaches every landing that slid past the end of its span.
    for index, (net, *_rest) in enumerate(risers):
        low, high = spans[net]
        spans[net] = (min(low, landing_x[index]), max(high, landing_x[index]))
    for net, (y, width) in tracks.items():
        low, high = spans[net]
        rect(top, "Metal4", low - 0.5, y - width / 2, high + 0.5, y + width / 2)

    # PORT LABELS
    for net in ports:
        if net == "vss":
            x0, y0, x1, y1 = vss_pin
            top.add(gdstk.rectangle((x0, y0), (x1, y1), **layer_spec(PIN_LAYERS["Metal1"])))
            top.add(gdstk.Label(net, ((x0 + x1) / 2, (y0 + y1) / 2), **text_layer("Metal1")))
            continue
        y, width = tracks[net]
        x0 = spans[net][0] - 0.4
        top.add(gdstk.rectangle((x0, y - width / 2), (x0 + 1.0, y + width / 2), **layer_spec(PIN_LAYERS["Metal4"])))
        top.add(gdstk.Label(net, (x0 + 0.5, y), **text_layer("Metal4")))

    plan.out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(plan.out))
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"{plan.top} {x1 - x0:.1f} x {y1 - y0:.1f} um, {len(tracks)} nets on "
          f"{len({y for y, _ in tracks.values()})} tracks, written to {plan.out.relative_to(floorplan.ROOT)}")


def text_layer(layer):
    layer_number, datatype = PIN_LAYERS[layer]
    return {"layer": layer_number, "texttype": datatype}


if __name__ == "__main__":
    draw(floorplan.CORE)
