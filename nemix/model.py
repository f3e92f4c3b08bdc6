import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import measure
from .measure import MeasureError, column
from .stack import node_voltages, read_subcircuits

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC_CELLS = ["coil.sp", "lna.sp", "bias.sp", "nemix.sp"]       # the netlist holds the drawn cells
F_RF, F_LO, F_IF = 2.46e9, 2.45e9, 10e6
RF_DBM, LO_DBM = -50.0, 0.0
SETTLE, WINDOW = 20e-9, 100e-9                  # one whole IF period after the settle
SOURCE_OHMS = 50.0
# (RF EMF amplitude at the core's RF port in V, LO level in dBm) of the mixer run's segments
MIXER_SEGMENTS = ((0.010, LO_DBM), (0.080, LO_DBM), (0.010, LO_DBM - 6.0))
# The mixer run takes a 50 MHz IF so that each segment is short. The model's IIP2 takes two tones
# 1 MHz apart at -30 dBm each.
MIXER_IF, MIXER_SETTLE, MIXER_WINDOW = 50e6, 10e-9, 20e-9
IIP2_SETTLE = 10e-9
TWO_TONES_HZ, TWO_TONE_DBM, TWO_TONE_WINDOW = (10e6, 11e6), -30.0, 1e-6
NOISE_HZ = (100e3, 10e6)
OSDI_MODEL = "nemix_model"
# The second-order term comes from two RF tones whose IF products beat at 10 MHz, read after five
# time constants of the mixer's RF gate feeds (23 kohm and about 1.1 pF).
BEAT_OFFSETS_HZ, BEAT_EMF, BEAT_SETTLE, BEAT_WINDOW = (50e6, 60e6), 0.040, 130e-9, 100e-9
# One switch's gate is stepped by a series source with the LO running, in three segments of 30 LO
# periods (0, step, 0) after 60 periods of settling; each is read over its last 20 periods.
PROBE_STEP, PROBE_SETTLE_PERIODS, PROBE_SEGMENT_PERIODS, PROBE_WINDOW_PERIODS = 0.01, 60, 30, 20
SWITCH = ("if_p", "mix_lo_p", "xmixer_drain_p")        # drain, gate and source of the probed switch
MOS_NOISE = {"sg13_lv_nmos": "nsg13_lv_nmos", "sg13_lv_pmos": "nsg13_lv_pmos"}
RESISTORS = ("rppd", "rhigh", "rsil")


def emf_amplitude(dbm, ohms=SOURCE_OHMS):
    return 2 * math.sqrt(2 * ohms * 1e-3 * 10 ** (dbm / 10))


# DECKS

def includes(header, netlist):
    lines = [f".include {header}", f".include {netlist}"]
    return lines + [f".include {ROOT / 'cells' / name}" for name in SCHEMATIC_CELLS]


def bank_and_core(rf_net="rf"):
    """Bias bank and core as in the chain top, with the top's estimated wire loads; the LNA's
    feed goes into a resistor at about its replica node's level."""
    return ["vvdd vdd 0 {vdd}", "iiref vdd iref dc 100u",
            "xbias vdd 0 iref ib_lna ib_rfb ib_lob ib_mix ib_bleed ib_gate vdd vdd_sw vdd_if"
            " unused_mix_q unused_bleed_q unused_gate_q unused_div_lev unused_div_tail bias",
            "rlna_feed ib_lna 0 2.3k",
            f"xcore vdd 0 {rf_net} lo_p lo_n if_p if_n ib_rfb ib_mix ib_bleed ib_gate vdd_sw vdd_if nemix_core",
            f"xwire_rf {rf_net} 0 cparasitic c=20f", "xwire_lop lo_p 0 cparasitic c=20f",
            "xwire_lon lo_n 0 cparasitic c=20f",
            f".include {ROOT / 'benches' / 'if_load.sp'}"]


def lo_balun():
    """The LO balun as in the chain top, with the top's estimated pad load."""
    return ["xlob vdd 0 lo_in lo_p lo_n ib_lob vdd_sw lo_balun", "xpad_lo lo_in 0 cparasitic c=80f"]


def still_lo():
    """The LO balun's loads, about 120 ohm to a level near vdd, with no LO."""
    return ["vlo_mid lo_mid 0 {vdd - 0.18}", "rlo_p lo_p lo_mid 120", "rlo_n lo_n lo_mid 120"]


def front_deck(header, netlist):
    lines = ["nemix model bench: front end at f_RF", *includes(header, netlist),
             "vvdd vdd 0 {vdd}", "iiref vdd iref dc 100u",
             "vrf rf_emf 0 dc 0 ac 1", "rrf rf_emf rf_in 50 noisy=0", "rlo lo_in 0 50",
             "xdut vdd 0 iref rf_in lo_in if_p if_n vdd nemix",
             f".include {ROOT / 'benches' / 'if_load.sp'}",
             ".control", "set num_threads=1",
             f"ac lin 1 {F_RF} {F_RF}",
             "let zin = v(rf_in)/((v(rf_emf) - v(rf_in))/50)",
             "let zin_re = real(zin)", "let zin_im = imag(zin)",
             "let lna_out = mag(v(xdut.rf_lna))",
             "let gates = mag(v(xdut.xcore.mix_rf_p) - v(xdut.xcore.mix_rf_n))",
             'echo "front zin_re $&zin_re"', 'echo "front zin_im $&zin_im"',
             'echo "front lna_out $&lna_out"', 'echo "front gates $&gates"',
             *input_noise("v(xdut.xcore.mix_rf_p, xdut.xcore.mix_rf_n)", "vrf", F_RF, "front")]
    return "\n".join(lines) + "\n"


def input_noise(output, source, frequency, block):
    """.noise at one frequency (two points, so the spectrum stays a vector); echoes the
    input-referred density of the first as 'block inoise VALUE'."""
    return [f"noise {output} {source} lin 2 {frequency} {1.001 * frequency}",
            "setplot noise1", "let inoise = inoise_spectrum[0]",
            f'echo "{block} inoise $&inoise"', ".endc", ".end"]


def transient(stop, name, vectors):
    """A transient to stop with 10 ps steps that writes the vectors to name.txt."""
    listed = " ".join(vectors)
    return [f".tran 10p {stop:.8g} 0 10p", f".save {listed}",
            ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "run",
            f"wrdata {name}.txt {listed}", ".endc", ".end"]


def pwl(values, step):
    """A PWL list that holds each value for one step, with 10 ps edges."""
    points = []
    for index, value in enumerate(values):
        points += [f"{index * step + (1e-11 if index else 0):.8g} {value:.8g}", f"{(index + 1) * step:.8g} {value:.8g}"]
    return "pwl(" + " ".join(points) + ")"


def mixer_deck(header, netlist, f_if=MIXER_IF, settle=MIXER_SETTLE, window=MIXER_WINDOW):
    step = settle + window
    rf = [level for level, _ in MIXER_SEGMENTS]
    lo = [emf_amplitude(dbm) for _, dbm in MIXER_SEGMENTS]
    lines = ["nemix model bench: mixer block at three RF and LO levels", *includes(header, netlist),
             *bank_and_core(),
             f"vlo_level lo_level 0 {pwl(lo, step)}",
             f"blo lo_emf 0 v = v(lo_level)*sin(2*3.14159265358979*{F_LO}*time)",
             "rlo lo_emf lo_in 50",
             *lo_balun(),
             f"vrf_level rf_level 0 {pwl(rf, step)}",
             f"brf rf_emf 0 v = v(rf_level)*sin(2*3.14159265358979*{F_LO + f_if}*time)",
             "rrf rf_emf rf 50",
             *transient(len(MIXER_SEGMENTS) * step, "mixer",
                        ["v(rf_emf)", "v(if_p)", "v(if_n)", "v(xcore.mix_rf_p)", "v(xcore.mix_rf_n)",
                         "v(xcore.mix_lo_p)", "v(xcore.mix_lo_n)"])]
    return "\n".join(lines) + "\n"


# The quad sits balanced with the LO still and passes its switches' noise in full, where a
# switching quad passes it only around each LO crossing; the RF pair's and bleed sources' noise
# cancels between the two switches of each side, where a switching quad passes their white part.
# ngspice has no periodic noise analysis, so each part is weighted afterwards (running_noise).
def output_deck(header, netlist, groups, probe):
    differential = " ".join(name for names in groups.values() for name in names)
    under = " ".join(groups["rf_pair"] + groups["bleed"])
    lines = ["nemix model bench: IF output impedance and noise with the LO still",
             *includes(header, netlist), ".param probe_ac=0", *bank_and_core(), *still_lo(),
             "vrf rf_emf 0 dc 0 ac 1", "rrf rf_emf rf 50 noisy=0",
             "iinj if_n if_p dc 0 ac 0",
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             "* the noise first, so that its spectrum is the plot noise1",
             f"noise v(if_p, if_n) vrf dec 1 {NOISE_HZ[0]} {NOISE_HZ[1]} 1",
             "setplot noise1", "let n = length(onoise_spectrum)", "let last = n - 1",
             "let low = onoise_spectrum[0]", "let high = onoise_spectrum[last]",
             "let f_low = frequency[0]", "let f_high = frequency[last]",
             'echo "output onoise_low $&low"', 'echo "output onoise_high $&high"',
             'echo "output f_low $&f_low"', 'echo "output f_high $&f_high"',
             f"wrdata noise_parts.txt onoise_spectrum {differential}",
             "* one side alone, where half of each drain's noise current appears",
             f"noise v(if_p) vrf dec 1 {NOISE_HZ[0]} {NOISE_HZ[1]} 1",
             "setplot noise3",
             f"wrdata noise_single.txt onoise_spectrum {under}",
             "alter vrf acmag=0",
             "alter iinj acmag=1",
             f"ac lin 1 {F_IF} {F_IF}",
             "let z_re_if = real(v(if_p) - v(if_n))", "let z_im_if = imag(v(if_p) - v(if_n))",
             'echo "output z_re_if $&z_re_if"', 'echo "output z_im_if $&z_im_if"',
             f"ac lin 1 {20 * F_IF} {20 * F_IF}",
             "let z_re_hi = real(v(if_p) - v(if_n))", "let z_im_hi = imag(v(if_p) - v(if_n))",
             'echo "output z_re_hi $&z_re_hi"', 'echo "output z_im_hi $&z_im_hi"',
             "alter iinj acmag=0",
             f"alter {probe} acmag=1",
             f"ac lin 1 {NOISE_HZ[0]} {NOISE_HZ[0]}",
             "let switch_ac = mag(v(if_p) - v(if_n))",
             'echo "output switch_ac $&switch_ac"',
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


def probe_times():
    """(step on, step off, stop) of the switch probe's transient, s."""
    period = 1 / F_LO
    start = PROBE_SETTLE_PERIODS * period
    segment = PROBE_SEGMENT_PERIODS * period
    return start + segment, start + 2 * segment, start + 3 * segment


def switch_deck(header, netlist):
    """Bank, LO balun and core with the LO running and the RF port terminated; the probed
    switch's gate steps by PROBE_STEP for the middle segment."""
    lines = ["nemix model bench: one switch gate stepped with the LO running", *includes(header, netlist),
             ".param probe_ac=0", *bank_and_core(), "rrf rf 0 50",
             f"vlo lo_emf 0 dc 0 sin(0 {emf_amplitude(LO_DBM)} {F_LO})", "rlo lo_emf lo_in 50",
             *lo_balun(),
             *transient(probe_times()[2], "switch", ["v(if_p)", "v(if_n)"])]
    return "\n".join(lines) + "\n"


def beat_deck(header, netlist):
    """Bank, LO balun and core with the LO running and two RF tones whose IF products beat at
    the difference of BEAT_OFFSETS_HZ."""
    low, high = (F_LO + offset for offset in BEAT_OFFSETS_HZ)
    lines = ["nemix model bench: two RF tones beating at the IF", *includes(header, netlist), *bank_and_core(),
             f"vlo lo_emf 0 dc 0 sin(0 {emf_amplitude(LO_DBM)} {F_LO})", "rlo lo_emf lo_in 50",
             *lo_balun(),
             f"vrf_low rf_mid 0 dc 0 sin(0 {BEAT_EMF} {low})",
             f"vrf_high rf_emf rf_mid dc 0 sin(0 {BEAT_EMF} {high})", "rrf rf_emf rf 50",
             *transient(BEAT_SETTLE + BEAT_WINDOW, "beat",
                        ["v(if_p)", "v(if_n)", "v(xcore.mix_rf_p)", "v(xcore.mix_rf_n)"])]
    return "\n".join(lines) + "\n"


# CORE PARTS

def core_parts(text):
    """[(path, model, nets, owner, local nets)] of every MOS and poly resistor in nemix_core. Nets
    below the core's own are flattened as the extraction names them (xmixer_drain_p), paths start
    at the model decks' instance xcore, and owner is the subcircuit whose line holds the part."""
    subcircuits = read_subcircuits([text])
    if "nemix_core" not in subcircuits:
        raise MeasureError("the netlist holds no nemix_core")
    parts = []

    def walk(name, path, prefix, mapping):
        for child, nets, model in subcircuits[name][1]:
            flat = [mapping.get(net, prefix + net) for net in nets]
            if model in MOS_NOISE or model in RESISTORS:
                parts.append((f"{path}.{child}", model, flat, name, nets))
            elif model in subcircuits:
                walk(model, f"{path}.{child}", f"{prefix}{child}_", dict(zip(subcircuits[model][0], flat)))

    walk("nemix_core", "xcore", "", {port: port for port in subcircuits["nemix_core"][0]})
    return parts


def noise_vector(path, model):
    return f"onoise_n.{path}.{MOS_NOISE.get(model, 'nr1')}"


def noise_groups(parts):
    """Noise vectors of the parts that a running LO treats apart: the switches, their gate feeds
    (the LO gate level and its divider), and the RF pair and bleed sources under the quad."""
    lo_gates, drains = {"mix_lo_p", "mix_lo_n"}, {"xmixer_drain_p", "xmixer_drain_n"}
    groups = {"switches": [], "feeds": [], "rf_pair": [], "bleed": []}
    for path, model, nets, _, _ in parts:
        name = noise_vector(path, model)
        if model in MOS_NOISE:
            drain, gate, source = nets[:3]
            if gate in lo_gates:
                groups["switches"].append(name)
            elif gate in {"mix_rf_p", "mix_rf_n"} and {drain, source} & drains:
                groups["rf_pair"].append(name)
            elif model == "sg13_lv_pmos" and gate == "ib_bleed" and {drain, source} & drains:
                groups["bleed"].append(name)
        elif set(nets[:2]) & (lo_gates | {"xmixer_lo_bias"}):
            groups["feeds"].append(name)
    empty = [group for group, names in groups.items() if not names]
    if empty:
        raise MeasureError(f"no core part found for {', '.join(empty)}")
    return groups


def probed_netlist(text, parts):
    """The netlist with every finger of one switch (SWITCH) gated through a series source
    vswitch_probe: PROBE_STEP for the middle segment of the switch deck, and an AC magnitude
    set by the parameter probe_ac. Returns the text and the source's instance path."""
    fingers = [(owner, local) for path, model, nets, owner, local in parts
               if model == "sg13_lv_nmos" and nets[1] == SWITCH[1] and {nets[0], nets[2]} == {SWITCH[0], SWITCH[2]}]
    owners = {(owner, local[1]) for owner, local in fingers}
    if len(owners) != 1:
        raise MeasureError(f"the probed switch was found in {len(owners)} places, not one")
    (owner, gate), = owners
    heads = {path.rsplit(".", 1)[1] for path, model, nets, part_owner, local in parts
             if part_owner == owner and model == "sg13_lv_nmos" and nets[1] == SWITCH[1]
             and {nets[0], nets[2]} == {SWITCH[0], SWITCH[2]}}
    on, off, _ = probe_times()
    source = (f"vswitch_probe {gate}_probe {gate} dc 0 ac {{probe_ac}} "
              f"pwl(0 0 {on:.9g} 0 {on + 1e-11:.9g} {PROBE_STEP} {off:.9g} {PROBE_STEP} {off + 1e-11:.9g} 0)")
    lines, current, owner_path = [], None, None
    for raw in text.replace("\n+", " ").splitlines():
        words = raw.split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            current = words[1].lower()
            lines.append(raw)
            if current == owner:
                lines.append(source)
            continue
        if head == ".ends":
            current = None
        if current == owner and head in heads and len(words) > 2 and words[2].lower() == gate:
            words[2] = f"{gate}_probe"
            raw = " ".join(words)
        lines.append(raw)
    owner_path = next(path for path, model, nets, part_owner, local in parts if part_owner == owner).rsplit(".", 1)[0]
    return "\n".join(lines) + "\n", f"v.{owner_path}.vswitch_probe"


def model_card(params):
    body = " ".join(f"{name}={value:.9g}" for name, value in params.items())
    return f".model nemix_va {OSDI_MODEL} {body}"


def compare_deck(header, netlist, params):
    stop = SETTLE + WINDOW
    lines = ["nemix model bench: transistor chain and model side by side", *includes(header, netlist),
             f".param rf_dbm={RF_DBM} lo_dbm={LO_DBM}",
             f".include {ROOT / 'benches' / 'chain_sources.sp'}",
             model_card(params),
             "rrf_model rf_emf model_rf_in 50", "rlo_model lo_emf model_lo_in 50",
             "nmodel model_rf_in model_lo_in model_if_p model_if_n nemix_va",
             "rload_model_p model_if_p 0 10k", "cload_model_p model_if_p 0 0.5p",
             "rload_model_n model_if_n 0 10k", "cload_model_n model_if_n 0 0.5p",
             *transient(stop, "compare", ["v(rf_emf)", "v(if_p)", "v(if_n)", "v(model_if_p)", "v(model_if_n)"])]
    return "\n".join(lines) + "\n"


def noise_deck(header, params):
    """The model alone; the LO input held where tanh is flat, so the commutation is a fixed gain."""
    hold = 10 * params["vlo_k"]
    lines = ["nemix model bench: DSB noise figure estimate of the model", f".include {header}",
             model_card(params),
             "vrf rf_emf 0 dc 0 ac 1", "rrf rf_emf model_rf_in 50 noisy=0",
             f"vlo model_lo_in 0 dc {hold}",
             "nmodel model_rf_in model_lo_in model_if_p model_if_n nemix_va",
             "rload_model_p model_if_p 0 10k noisy=0", "cload_model_p model_if_p 0 0.5p",
             "rload_model_n model_if_n 0 10k noisy=0", "cload_model_n model_if_n 0 0.5p",
             ".control", "set num_threads=1",
             *input_noise("v(model_if_p, model_if_n)", "vrf", NOISE_HZ[0], "noise")]
    return "\n".join(lines) + "\n"


# RUNS

def simulate(folder, name, text):
    (folder / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True, timeout=3600)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or re.search(r"^Error", log, re.MULTILINE):
        raise MeasureError(f"ngspice failed in the {name} run; see {name}.log")
    return log


def fell_back(log):
    return "Transient op started" in log


def control_start(text):
    match = re.search(r"^\.control\b", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise MeasureError("the deck has no control block")
    return match.start()


def operating_point_deck(text, raw):
    """The deck with its control block replaced by an operating point written to raw. Its .save
    lines go too, since they would keep most node voltages out of the raw file."""
    circuit = [line for line in text[:control_start(text)].splitlines(keepends=True)
               if not line.lower().startswith(".save")]
    return "".join(circuit) + f".control\nset num_threads=1\nop\nset filetype=ascii\nwrite {raw}\n.endc\n.end\n"


def with_nodesets(text, nodes):
    if not nodes:
        raise MeasureError("no node voltages to start from")
    start = control_start(text)
    return text[:start] + "".join(f".nodeset v({node})={value:.9g}\n" for node, value in nodes) + text[start:]


def run(folder, name, text):
    log = simulate(folder, name, text)
    if fell_back(log):
        # A transient operating point may leave a node wherever the ramp left it. Its solution
        # is only taken as the start of a second, plain Newton solution, which must then
        # converge by itself.
        simulate(folder, f"{name}_op", operating_point_deck(text, f"{name}_op.raw"))
        nodes = node_voltages(folder / f"{name}_op.raw")
        print(f"the {name} run's operating point took the transient fallback; solved again from it "
              f"with {len(nodes)} nodesets ({name}_retry.log)", file=sys.stderr)
        log = simulate(folder, f"{name}_retry", with_nodesets(text, nodes))
        if fell_back(log):
            raise MeasureError(f"the {name} run's operating point converged only by ngspice's transient "
                               f"fallback, also from the fallback's own solution")
    return log


def echoed(log, block, names):
    """{name: value} of the lines 'block name value' that a deck echoes; every name must be there."""
    found = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == block:
            try:
                found[words[1]] = float(words[2])
            except ValueError:
                raise MeasureError(f"unreadable line in the {block} run: {line}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"the {block} run printed no {', '.join(missing)}")
    return found


# MEASUREMENTS

def commutation_fundamental(amplitude, vlo_k, points=4096):
    """Fundamental of tanh(amplitude sin(x) / vlo_k) as a fraction of the sine's peak: c1."""
    x = np.linspace(0, 2 * np.pi, points, endpoint=False)
    return float(2 * np.mean(np.tanh(amplitude * np.sin(x) / vlo_k) * np.sin(x)))


def lo_scale(gain_ratio, lo_port, lo_ratio):
    """vlo_k such that c1 at the full LO over c1 at lo_ratio of it is the measured gain ratio.
    The ratio runs from 1 (hard switching) to 1 / lo_ratio (a linear multiplier)."""
    def ratio(vlo_k):
        return commutation_fundamental(lo_port, vlo_k) / commutation_fundamental(lo_port * lo_ratio, vlo_k)
    low, high = lo_port * 1e-3, lo_port * 1e3
    if not ratio(low) < gain_ratio < ratio(high):
        raise MeasureError(f"the mixer's gain ratio {gain_ratio:.4g} between the two LO levels lies outside what tanh commutation gives")
    for _ in range(100):
        middle = math.sqrt(low * high)
        if ratio(middle) < gain_ratio:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def front_parameters(log):
    values = echoed(log, "front", ["zin_re", "zin_im", "lna_out", "gates", "inoise"])
    rin = values["zin_re"]
    if rin <= 0:
        raise MeasureError("the input resistance is not positive")
    divider = rin / (rin + SOURCE_OHMS)               # v(rf_in) per EMF in the model
    return {"rin": rin, "a_lna": values["lna_out"] / divider,
            "a_balun": values["gates"] / values["lna_out"],
            "inoise_front": values["inoise"] ** 2, "front_gain": values["gates"], "divider": divider}


def mixer_parameters(folder, f_if=MIXER_IF, settle=MIXER_SETTLE, window=MIXER_WINDOW):
    data = measure.read_wrdata(folder / "mixer.txt")
    time = column(data, "time")
    gates = column(data, "v(xcore.mix_rf_p)") - column(data, "v(xcore.mix_rf_n)")
    output = column(data, "v(if_p)") - column(data, "v(if_n)")
    lo = column(data, "v(xcore.mix_lo_p)") - column(data, "v(xcore.mix_lo_n)")
    step = settle + window
    levels, offsets = [], []
    for index in range(len(MIXER_SEGMENTS)):
        start, stop = index * step + settle, (index + 1) * step
        gate = abs(measure.tone(time, gates, F_LO + f_if, start, stop))
        out = abs(measure.tone(time, output, f_if, start, stop))
        if gate <= 0 or out <= 0:
            raise MeasureError("no tone at the mixer gates or the IF in the mixer run")
        levels.append((gate, out / gate))
        offsets.append(measure.mean_over(time, output, start, stop))
    start, stop = settle, step
    common = measure.mean_over(time, (column(data, "v(if_p)") + column(data, "v(if_n)")) / 2, start, stop)
    lo_amplitude = abs(measure.tone(time, lo, F_LO, start, stop))
    return {"levels": levels, "offsets": offsets, "if_common": common, "lo_amplitude": lo_amplitude}


def output_parameters(log):
    values = echoed(log, "output", ["z_re_if", "z_im_if", "z_re_hi", "z_im_hi", "onoise_low",
                                     "onoise_high", "f_low", "f_high", "switch_ac"])
    external = 1 / 10e3
    side_if = complex(values["z_re_if"], values["z_im_if"]) / 2
    side_hi = complex(values["z_re_hi"], values["z_im_hi"]) / 2
    admittance_if = 1 / side_if - complex(external, 2 * math.pi * F_IF * 0.5e-12)
    admittance_hi = 1 / side_hi - complex(external, 2 * math.pi * 20 * F_IF * 0.5e-12)
    if admittance_if.real <= 0:
        raise MeasureError("the IF output resistance is not positive")
    cout = max(admittance_hi.imag / (2 * math.pi * 20 * F_IF), 0.0)
    return {"rout": 1 / admittance_if.real, "cout": cout,
            "onoise_low": values["onoise_low"] ** 2, "onoise_high": values["onoise_high"] ** 2,
            "f_low": values["f_low"], "f_high": values["f_high"], "switch_ac": values["switch_ac"]}


def side_impedance(rout, cout, frequency=F_IF):
    """One IF side: the mixer's rout and cout beside the 10 kohm and 0.5 pF of the next stage."""
    admittance = complex(1 / rout + 1 / 10e3, 2 * math.pi * frequency * (cout + 0.5e-12))
    return 1 / admittance


def transconductance(levels, c1, z_side):
    """a1 and a3 from the gates-to-IF gain at two gate amplitudes. The RF current a1 v + a3 v^3
    at amplitude A, times the commutation's fundamental c1, puts c1 (a1 + 0.75 a3 A^2) A / 2 at the
    difference frequency, which flows through one side impedance each way:
    v_if = c1 |z| (a1 + 0.75 a3 A^2) A / 2."""
    (small, gain_small), (large, gain_large) = levels
    if abs(large - small) < 1e-6:
        raise MeasureError("the two mixer levels gave the same gate amplitude")
    scale = c1 * abs(z_side) / 2
    a3 = (gain_large - gain_small) / scale / (0.75 * (large ** 2 - small ** 2))
    a1 = gain_small / scale - 0.75 * a3 * small ** 2
    return a1, a3


def dc_resistance(rout):
    """Differential IF DC per unit of IF current: one side's rout beside the next stage's 10 kohm."""
    return rout * 10e3 / (rout + 10e3)


def parameters(front, mixer, output, a2, f_if=MIXER_IF):
    lo_port = emf_amplitude(LO_DBM) / 2               # the LO at lo_in behind its 50 ohm
    full, strong, weak_lo = mixer["levels"]
    lo_ratio = 10 ** ((MIXER_SEGMENTS[2][1] - MIXER_SEGMENTS[0][1]) / 20)
    vlo_k = lo_scale(full[1] / weak_lo[1], lo_port, lo_ratio)
    c1 = commutation_fundamental(lo_port, vlo_k)
    z_side = side_impedance(output["rout"], output["cout"], f_if)
    a1, a3 = transconductance((full, strong), c1, z_side)
    # The IF DC: each side's open-circuit level is its loaded level times (1 + rout / 10 kohm).
    # What the second-order term does not explain of the DC at the low RF level is the offset.
    vcm = mixer["if_common"] * (1 + output["rout"] / 10e3)
    ios = mixer["offsets"][0] / dc_resistance(output["rout"]) - a2 * full[0] ** 2 / 2
    emf_gain = front["front_gain"] * mixer["levels"][0][1]  # EMF to IF
    white = output["onoise_high"] / emf_gain ** 2
    flicker = max(output["onoise_low"] - output["onoise_high"], 0.0) * output["f_low"] / emf_gain ** 2
    to_port = front["divider"] ** 2
    return {"rin": front["rin"], "a_lna": front["a_lna"], "a_balun": front["a_balun"],
            "a1": a1, "a3": a3, "a2": a2, "ios": ios, "vlo_k": vlo_k,
            "rout": output["rout"], "cout": output["cout"], "vcm": vcm,
            "sn": (front["inoise_front"] + white) * to_port, "kn": flicker * to_port}


def step_second_order(mixer, output):
    """The second-order term as the DC shift between the mixer run's two RF levels, a2 <vg^2> =
    a2 A^2 / 2, read 10 ns after the level step, while the gate feeds settle with about 26 ns. The
    model bench's own figures do not depend on it; the IIP2 runs print it beside the beat's."""
    (small, _), (large, _) = mixer["levels"][:2]
    shift = mixer["offsets"][1] - mixer["offsets"][0]
    return 2 * shift / (dc_resistance(output["rout"]) * (large ** 2 - small ** 2))


def second_order_term(folder, z_beat):
    """a2 from the beat run: the gates carry G_low and G_high at the two RF tones, a2 vg^2 holds
    a2 Re(G_high conj(G_low) exp(j dw t)), and that current flows through one side impedance
    each way, so the IF beat is a2 G_high conj(G_low) z_beat. Its sign is that of the real part."""
    data = measure.read_wrdata(folder / "beat.txt")
    time = column(data, "time")
    gates = column(data, "v(xcore.mix_rf_p)") - column(data, "v(xcore.mix_rf_n)")
    output = column(data, "v(if_p)") - column(data, "v(if_n)")
    start, stop = BEAT_SETTLE, BEAT_SETTLE + BEAT_WINDOW
    low, high = (F_LO + offset for offset in BEAT_OFFSETS_HZ)
    gate_low = measure.tone(time, gates, low, start, stop)
    gate_high = measure.tone(time, gates, high, start, stop)
    beat = measure.tone(time, output, high - low, start, stop)
    if abs(gate_low) <= 0 or abs(gate_high) <= 0:
        raise MeasureError("no RF tones at the mixer gates in the beat run")
    ratio = beat / (gate_high * np.conj(gate_low) * z_beat)
    return math.copysign(abs(ratio), ratio.real)


def switch_gain(folder):
    """IF DC shift per volt at the probed switch's gate with the LO running: the stepped segment
    against the mean of the two around it, which takes out a linear drift."""
    data = measure.read_wrdata(folder / "switch.txt")
    time = column(data, "time")
    output = column(data, "v(if_p)") - column(data, "v(if_n)")
    period = 1 / F_LO
    ends = probe_times()
    means = [measure.mean_over(time, output, end - PROBE_WINDOW_PERIODS * period, end) for end in ends]
    return (means[1] - (means[0] + means[2]) / 2) / PROBE_STEP


def weighted_noise(total, parts, single, ratio):
    """Output noise density squared with the LO running, from the still-LO .noise at one frequency.

    total is the whole differential density squared; parts holds each group's part of it, and
    single the RF pair's and bleed sources' parts of one IF side alone at a frequency where they are
    white. ratio is the switches' transfer with the LO running over that at balance. A tanh pair
    passes a slow gate voltage by the mean of sech^2 over the LO period, which is ratio, and a
    drain current by tanh, whose mean square is 1 - ratio. At balance half of a drain's current
    reaches each side in phase, so the running quad gives 4 (1 - ratio) times the one-side part."""
    if not 0 < ratio <= 1.05:
        raise MeasureError(f"the switches' running transfer ratio {ratio:.3g} lies outside 0 to 1")
    steered = parts["switches"] + parts["feeds"]
    under = parts["rf_pair"] + parts["bleed"]
    passed = 4 * (1 - min(ratio, 1.0)) * (single["rf_pair"] + single["bleed"])
    result = total - steered - under + ratio ** 2 * steered + passed
    if not result > 0:
        raise MeasureError("the weighted output noise is not positive")
    return result


def noise_columns(path, groups):
    """(frequencies, total, {group: squared density}) of a wrdata file of .noise parts."""
    data = measure.read_wrdata(path)
    frequency = column(data, "frequency")
    total = column(data, "onoise_spectrum") ** 2
    summed = {group: sum(column(data, name) ** 2 for name in names) for group, names in groups.items()}
    return frequency, total, summed


def running_noise(folder, groups, output, running_gain):
    """output with onoise_low and onoise_high weighted for a running LO, and the figures used."""
    frequency, total, parts = noise_columns(folder / "noise_parts.txt", groups)
    under = {group: groups[group] for group in ("rf_pair", "bleed")}
    single_frequency, _, single = noise_columns(folder / "noise_single.txt", under)
    if len(frequency) < 2 or len(single_frequency) != len(frequency):
        raise MeasureError("the noise runs do not cover the same frequencies")
    if output["switch_ac"] <= 0:
        raise MeasureError("the probed switch gives no IF at balance")
    ratio = abs(running_gain) / output["switch_ac"]
    white = {group: values[-1] for group, values in single.items()}
    weighted = dict(output)
    for key, index in (("onoise_low", 0), ("onoise_high", -1)):
        at = {group: values[index] for group, values in parts.items()}
        weighted[key] = weighted_noise(total[index], at, white, ratio)
    shares = {group: values[0] / total[0] for group, values in parts.items()}
    return weighted, ratio, shares


def compare(folder):
    data = measure.read_wrdata(folder / "compare.txt")
    time = column(data, "time")
    start, stop = SETTLE, time[-1]
    if stop - start < WINDOW * (1 - 1e-6):
        raise MeasureError("the compare run is shorter than its window")
    emf = abs(measure.tone(time, column(data, "v(rf_emf)"), F_RF, start, stop))
    chain = abs(measure.tone(time, column(data, "v(if_p)") - column(data, "v(if_n)"), F_IF, start, stop))
    model = abs(measure.tone(time, column(data, "v(model_if_p)") - column(data, "v(model_if_n)"), F_IF, start, stop))
    return measure.conversion_gain_db(chain, emf), measure.conversion_gain_db(model, emf)


def two_tone_deck(header, params):
    """The model alone with two RF tones behind 50 ohm; 2 ps steps, as the model alone needs."""
    amplitude = emf_amplitude(TWO_TONE_DBM)
    low, high = (F_LO + f for f in TWO_TONES_HZ)
    vectors = ["v(model_if_p)", "v(model_if_n)"]
    lines = ["nemix model bench: two tones on the model", f".include {header}", model_card(params),
             f"vrf_low rf_mid 0 dc 0 sin(0 {amplitude} {low})",
             f"vrf_high rf_emf rf_mid dc 0 sin(0 {amplitude} {high})",
             "rrf rf_emf model_rf_in 50",
             f"vlo lo_emf 0 dc 0 sin(0 {emf_amplitude(LO_DBM)} {F_LO})", "rlo lo_emf model_lo_in 50",
             "nmodel model_rf_in model_lo_in model_if_p model_if_n nemix_va",
             "rload_model_p model_if_p 0 10k", "cload_model_p model_if_p 0 0.5p",
             "rload_model_n model_if_n 0 10k", "cload_model_n model_if_n 0 0.5p",
             f".tran 2p {IIP2_SETTLE + TWO_TONE_WINDOW:.8g} 0 2p", f".save {' '.join(vectors)}",
             ".control", "set num_threads=1", "set numdgt=12", "set wr_singlescale", "set wr_vecnames", "run",
             f"wrdata two_tone.txt {' '.join(vectors)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def iip2_dbm(folder):
    """Two-tone IIP2 from the model's IF: each tone's output and the product at their difference,
    which grows twice as fast; the intercept lies their dB apart above the input level."""
    data = measure.read_wrdata(folder / "two_tone.txt")
    time = column(data, "time")
    output = column(data, "v(model_if_p)") - column(data, "v(model_if_n)")
    start, stop = IIP2_SETTLE, IIP2_SETTLE + TWO_TONE_WINDOW
    wanted = abs(measure.tone(time, output, TWO_TONES_HZ[0], start, stop))
    product = abs(measure.tone(time, output, TWO_TONES_HZ[1] - TWO_TONES_HZ[0], start, stop))
    # a product 140 dB under the tone is numerical noise, not a second-order term
    if wanted <= 0 or product <= wanted * 1e-7:
        raise MeasureError("no tone or no second-order product at the model's IF")
    return TWO_TONE_DBM + 20 * math.log10(wanted / product)


def dsb_noise_figure_db(inoise):
    """Noise figure from the model's input-referred noise density (V/sqrt(Hz)) with a noiseless
    50 ohm source, whose noise is added at 290 K."""
    if inoise <= 0:
        raise MeasureError("the model gave no input noise")
    return float(measure.noise_figure_db(inoise))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Model parameters from block runs, and the model against the transistors.")
    parser.add_argument("--iip2", action="store_true", help="only the parameters and the model's two-tone IIP2, one mismatch sample a run")
    args = parser.parse_args(argv)
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        print(f"Error: model: {error.args[0]} is not set", file=sys.stderr)
        return 1
    try:
        text = Path(netlist).read_text()
        parts = core_parts(text)
        groups = noise_groups(parts)
        probed, probe = probed_netlist(text, parts)
        probed_path = folder / "probed.spice"
        probed_path.write_text(probed)

        front = front_parameters(run(folder, "front", front_deck(header, netlist)))
        run(folder, "mixer", mixer_deck(header, netlist))
        mixer = mixer_parameters(folder)
        output = output_parameters(run(folder, "output", output_deck(header, probed_path, groups, probe)))

        # Only the IIP2 runs depend on a2, and only they pay for the beat; the model bench takes
        # the step reading. The IIP2 runs print no noise figure, so they skip the switch probe
        # and keep the still-LO noise in the parameters.
        if args.iip2:
            run(folder, "beat", beat_deck(header, netlist))
            z_beat = side_impedance(output["rout"], output["cout"], BEAT_OFFSETS_HZ[1] - BEAT_OFFSETS_HZ[0])
            a2 = second_order_term(folder, z_beat)
        else:
            a2 = step_second_order(mixer, output)
            run(folder, "switch", switch_deck(header, probed_path))
            output, ratio, shares = running_noise(folder, groups, output, switch_gain(folder))
            for group, share in shares.items():
                print(f"still-LO share of the IF noise at {NOISE_HZ[0]:.3g} Hz: {group} {share:.4f}", file=sys.stderr)
        params = parameters(front, mixer, output, a2)
        lines = [f"{name} {value:.9g}" for name, value in params.items()]
        (folder / "model_params.txt").write_text("\n".join(lines) + "\n")
        for line in lines:
            print(f"parameter {line}", file=sys.stderr)
        if args.iip2:
            run(folder, "two_tone", two_tone_deck(header, params))
            print(f"second_order_ma_per_v2 = {a2 * 1e3:.6g}")
            print(f"step_second_order_ma_per_v2 = {step_second_order(mixer, output) * 1e3:.6g}")
            print(f"iip2_dbm = {iip2_dbm(folder):.6g}")
            return 0
        run(folder, "compare", compare_deck(header, netlist, params))
        chain_db, model_db = compare(folder)
        inoise = echoed(run(folder, "noise", noise_deck(header, params)), "noise", ["inoise"])["inoise"]
        print(f"chain_gain_db = {chain_db:.6g}")
        print(f"model_gain_db = {model_db:.6g}")
        print(f"gain_error_db = {abs(model_db - chain_db):.6g}")
        print(f"switch_transfer_ratio = {ratio:.6g}")
        print(f"dsb_nf_db = {dsb_noise_figure_db(inoise):.6g}")
    except (MeasureError, subprocess.TimeoutExpired, OSError) as error:
        print(f"Error: model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
