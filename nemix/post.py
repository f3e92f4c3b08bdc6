import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from . import measure
from .measure import MeasureError, column


def if_window(time, args, settle=None):
    """(start, stop) of the last args.periods IF periods of a run, which must begin after the settle
    (args.settle unless given)."""
    settle = args.settle if settle is None else settle
    stop = time[-1]
    start = stop - args.periods / args.if_hz
    if start < settle * (1 - 1e-6):
        raise MeasureError(f"the run ends at {stop:.4g} s, too early for a {settle:.3g} s settle and {args.periods} IF periods")
    return start, stop


def conversion(data, args, start, stop):
    """(RF emf amplitude, differential IF amplitude, conversion gain in dB) of a chain run over the window."""
    time = column(data, "time")
    differential = column(data, "v(if_p)") - column(data, "v(if_n)")
    emf = abs(measure.tone(time, column(data, "v(rf_emf)"), args.rf_hz, start, stop))
    output = abs(measure.tone(time, differential, args.if_hz, start, stop))
    return emf, output, measure.conversion_gain_db(output, emf)


def chain(folder, args):
    data = measure.read_wrdata(folder / "chain.txt")
    time = column(data, "time")
    start, stop = if_window(time, args)
    emf, output, gain = conversion(data, args, start, stop)
    power = -measure.mean_over(time, column(data, "i(vvdd)") * column(data, "v(vdd)"), start, stop)
    common = measure.mean_over(time, (column(data, "v(if_p)") + column(data, "v(if_n)")) / 2, start, stop)
    gates = column(data, "v(xdut.xcore.mix_rf_p)") - column(data, "v(xdut.xcore.mix_rf_n)")
    gate_rf = abs(measure.tone(time, gates, args.rf_hz, start, stop))
    lo = column(data, "v(xdut.xcore.mix_lo_p)") - column(data, "v(xdut.xcore.mix_lo_n)")
    lo_amplitude = abs(measure.tone(time, lo, args.lo_hz, start, stop))
    if gate_rf <= 0:
        raise MeasureError("no RF tone at the mixer gates")
    return {"rf_available_dbm": measure.available_dbm(emf), "if_amplitude_mv": output * 1e3,
            "conv_gain_db": gain, "supply_mw": power * 1e3, "if_common_mode_v": common,
            "lo_amplitude_mv": lo_amplitude * 1e3, "mixer_gain_db": 20 * math.log10(output / gate_rf)}


def iq_chain(folder, args):
    """Both channels of the I/Q chain from one run, each measured as the chain bench's.

    The Q quad's LO trails the I quad's by a quarter period. Each IF keeps the RF phase less the
    LO phase, so with the RF above the LO the Q IF leads the I IF by 90 degrees.
    quadrature_error_deg is that lead less 90 degrees, signed and wrapped to +-180; swapped
    quads read near 180. The LO amplitudes are differential at each quad's switch gates.
    """
    data = measure.read_wrdata(folder / "iq_chain.txt")
    time = column(data, "time")
    start, stop = if_window(time, args)
    emf = abs(measure.tone(time, column(data, "v(rf_emf)"), args.rf_hz, start, stop))
    if emf <= 0:
        raise MeasureError("no RF tone at the source")
    outputs, lo, gates = {}, {}, {}
    for channel in ("i", "q"):
        differential = column(data, f"v(if_{channel}_p)") - column(data, f"v(if_{channel}_n)")
        outputs[channel] = measure.tone(time, differential, args.if_hz, start, stop)
        switch_gates = column(data, f"v(xdut.xcore.mix_{channel}_lo_p)") - column(data, f"v(xdut.xcore.mix_{channel}_lo_n)")
        lo[channel] = abs(measure.tone(time, switch_gates, args.lo_hz, start, stop))
        rf_gates = column(data, f"v(xdut.xcore.mix_{channel}_rf_p)") - column(data, f"v(xdut.xcore.mix_{channel}_rf_n)")
        gates[channel] = abs(measure.tone(time, rf_gates, args.rf_hz, start, stop))
    if min(abs(value) for value in outputs.values()) <= 0 or min(gates.values()) <= 0:
        raise MeasureError("a channel has no tone at its IF output or its mixer's RF gates")
    gain = {channel: measure.conversion_gain_db(abs(output), emf) for channel, output in outputs.items()}
    error = math.degrees(np.angle(outputs["q"] / outputs["i"])) - 90
    power = -measure.mean_over(time, column(data, "i(vvdd)") * column(data, "v(vdd)"), start, stop)
    return {"gain_i_db": gain["i"], "gain_q_db": gain["q"], "gain_imbalance_db": abs(gain["i"] - gain["q"]),
            "gain_lower_db": min(gain.values()),
            "quadrature_error_deg": (error + 180) % 360 - 180,
            "quadrature_error_magnitude_deg": abs((error + 180) % 360 - 180), "supply_mw": power * 1e3,
            "lo_i_amplitude_mv": lo["i"] * 1e3, "lo_q_amplitude_mv": lo["q"] * 1e3,
            "rf_gate_i_mv": gates["i"] * 1e3, "rf_gate_q_mv": gates["q"] * 1e3,
            "mixer_gain_i_db": 20 * math.log10(abs(outputs["i"]) / gates["i"]),
            "mixer_gain_q_db": 20 * math.log10(abs(outputs["q"]) / gates["q"])}


CARRIER_RUNS = {"no_carrier": "carrier_none.txt", "in_phase": "carrier_in_phase.txt", "quadrature": "carrier_quadrature.txt"}


def carrier(folder, args):
    """Conversion gain with the reader's own carrier at f_LO, in phase and in quadrature with the LO.

    Each run is measured as the chain bench's. The window holds whole periods of f_LO as well as of
    the RF, so the carrier's tone stays out of the RF tone; the LO tone at the switch gates fails
    on any other window. if_dc_shift_mv is the larger magnitude of the carrier's change of the
    differential IF mean, lo_amplitude_mv the least LO amplitude at the switch gates of the three.
    """
    gains, means, lo = {}, {}, []
    for run, name in CARRIER_RUNS.items():
        data = measure.read_wrdata(folder / name)
        time = column(data, "time")
        start, stop = if_window(time, args, args.reference_settle if run == "no_carrier" else None)
        gains[run] = conversion(data, args, start, stop)[2]
        means[run] = measure.mean_over(time, column(data, "v(if_p)") - column(data, "v(if_n)"), start, stop)
        gates = column(data, "v(xdut.xcore.mix_lo_p)") - column(data, "v(xdut.xcore.mix_lo_n)")
        lo.append(abs(measure.tone(time, gates, args.lo_hz, start, stop)))
    worse = min(gains["in_phase"], gains["quadrature"])
    shift = max(abs(means[run] - means["no_carrier"]) for run in ("in_phase", "quadrature"))
    # desense_db is the larger drop, signed. A carrier that raises both gains gives a negative
    # desense, the smaller rise, rather than 0: no desense, which the row passes, but the figure
    # shows the expansion.
    return {"gain_no_carrier_db": gains["no_carrier"], "gain_in_phase_db": gains["in_phase"],
            "gain_quadrature_db": gains["quadrature"], "gain_with_carrier_db": worse,
            "desense_db": gains["no_carrier"] - worse, "if_dc_shift_mv": shift * 1e3, "lo_amplitude_mv": min(lo) * 1e3}


def lna(folder, args):
    ac = measure.read_wrdata(folder / "lna_ac.txt")
    noise = measure.read_wrdata(folder / "lna_noise.txt")
    s11 = measure.s11_from_port(column(ac, "v(rf_in)"))
    s11_db = measure.band(column(ac, "frequency"), 20 * np.log10(np.abs(s11)), args.low, args.high)
    nf_db = measure.band(column(noise, "frequency"), measure.noise_figure_db(column(noise, "inoise_spectrum")), args.low, args.high)
    return {"s11_db": float(np.max(s11_db)), "nf_db": float(np.max(nf_db))}


def stability(folder, args):
    data = measure.read_wrdata(folder / "sp.txt")
    mu = measure.edwards_sinsky_mu(*(column(data, name) for name in ("s_1_1", "s_2_1", "s_1_2", "s_2_2")))
    mu = measure.band(column(data, "frequency"), mu, args.low, args.high)
    return {"mu_min": float(np.min(mu))}


def loop(folder, args):
    """Loop gain from two injection runs: loop_NODE.txt for a unit current into each node, each
    holding both node voltages under the node names of --nodes."""
    first, second = args.nodes
    into_first = measure.read_wrdata(folder / f"loop_{first}.txt")
    into_second = measure.read_wrdata(folder / f"loop_{second}.txt")
    frequency = column(into_first, "frequency")
    if len(frequency) != len(column(into_second, "frequency")) or np.any(frequency != column(into_second, "frequency")):
        raise MeasureError("the two injections were swept over different frequencies")
    gain = measure.two_node_loop_gain(column(into_first, first), column(into_second, first),
                                      column(into_first, second), column(into_second, second))
    margin, crossing = measure.phase_margin(frequency, gain)
    return {"phase_margin_deg": margin, "crossing_mhz": crossing / 1e6, "low_gain_db": measure.db20(gain[0])}


def balun(folder, args):
    data = measure.read_wrdata(folder / "balun_ac.txt")
    frequency = column(data, "frequency")
    index = int(np.argmin(np.abs(frequency - args.hz)))
    if abs(frequency[index] - args.hz) > 1e-6 * args.hz:
        raise MeasureError(f"the AC run has no point at {args.hz:.4g} Hz")
    imbalance, phase = measure.balun_error(column(data, "balun_p")[index], column(data, "balun_n")[index])
    return {"gain_imbalance_db": imbalance, "phase_error_deg": phase}


def lo_window(time, args):
    """(start, stop) of the last args.periods LO periods of a run, which must begin after args.settle."""
    stop = time[-1]
    start = stop - args.periods / args.lo_hz
    if start < args.settle * (1 - 1e-6):
        raise MeasureError(f"the run ends at {stop:.4g} s, too early for a {args.settle:.3g} s settle and {args.periods} LO periods")
    return start, stop


def offset(folder, args):
    data = measure.read_wrdata(folder / "offset.txt")
    time = column(data, "time")
    start, stop = lo_window(time, args)
    differential = column(data, "v(if_p)") - column(data, "v(if_n)")
    return {"if_offset_mv": measure.mean_over(time, differential, start, stop) * 1e3}


def lo_drive(folder, args):
    """The LO balun's two outputs at the switch gates, each fitted at f_LO over the window."""
    data = measure.read_wrdata(folder / "lo_drive.txt")
    time = column(data, "time")
    start, stop = lo_window(time, args)
    positive = measure.tone(time, column(data, "v(mix_lo_p)"), args.lo_hz, start, stop)
    negative = measure.tone(time, column(data, "v(mix_lo_n)"), args.lo_hz, start, stop)
    if abs(positive) <= 0 or abs(negative) <= 0:
        raise MeasureError("no LO tone at a switch gate")
    imbalance, phase = measure.balun_error(positive, negative)
    return {"phase_error_deg": phase, "gain_imbalance_db": imbalance, "lo_amplitude_mv": abs(positive - negative) * 1e3}


DIVIDER_STEPS = [(0, 4.9e9), (-6, 4.8e9), (0, 4.8e9), (6, 4.8e9), (-6, 5.0e9), (0, 5.0e9), (6, 5.0e9)]


def rising_frequency(time, line):
    """Frequency of a line from its rising zero crossings: their count less one over the time from
    the first to the last; 0 with fewer than two."""
    below = line[:-1] < 0
    rising = np.flatnonzero(below & (line[1:] >= 0))
    if len(rising) < 2:
        return 0.0
    fraction = -line[rising] / (line[rising + 1] - line[rising])
    crossings = time[rising] + fraction * (time[rising + 1] - time[rising])
    return (len(crossings) - 1) / (crossings[-1] - crossings[0])


def harmonic_share(time, line, frequency, start, stop, harmonics=6):
    """Share of a line's AC power over [start, stop] that lies in the first harmonics of frequency.
    The window holds whole periods, so the harmonics are orthogonal there; a line at any other
    rate leaves most of its power outside them."""
    mean = measure.mean_over(time, line, start, stop)
    power = measure.mean_over(time, (line - mean) ** 2, start, stop)
    if not power > 0:
        return 0.0
    held = sum(abs(measure.tone(time, line, k * frequency, start, stop)) ** 2 / 2 for k in range(1, harmonics + 1))
    return held / power


def quadrature_error(phasors):
    """Phase by which the Q phasor trails the I phasor, less 90 degrees, wrapped to +-180."""
    error = math.degrees(np.angle(phasors["i"] / phasors["q"])) - 90
    return (error + 180) % 360 - 180


def divider_step(path, clock_hz, args):
    """(I amplitude, Q amplitude, quadrature error in degrees, divides) of one divider step.

    The I and Q lines are the differential voltages at the two quads' switch gates, fitted at half
    the clock over the last args.periods periods of it. The error is the phase by which Q trails I
    less 90 degrees; in a step that divides it must agree within args.settled_deg with its value
    over the window before, where the run holds one. A step divides when 95 % or more of each
    line's AC power over the window lies in the first six harmonics of half the clock and both
    lines carry at least args.min_swing."""
    data = measure.read_wrdata(path)
    time = column(data, "time")
    lo_hz = clock_hz / 2
    stop = time[-1]
    start = stop - args.periods / lo_hz
    if start < args.settle * (1 - 1e-6):
        raise MeasureError(f"{path.name} ends at {stop:.4g} s, too early for a {args.settle:.3g} s settle and {args.periods} periods")
    lines = {}
    for name in ("i", "q"):
        lines[name] = column(data, f"v(xquad_{name}.gate_p)") - column(data, f"v(xquad_{name}.gate_n)")
    phasors = {name: measure.tone(time, line, lo_hz, start, stop) for name, line in lines.items()}
    if min(abs(phasor) for phasor in phasors.values()) <= 0:
        raise MeasureError(f"{path.name}: no tone at half the clock")
    error = quadrature_error(phasors)
    shares = [harmonic_share(time, line, lo_hz, start, stop) for line in lines.values()]
    divides = min(shares) >= 0.95 and min(abs(p) for p in phasors.values()) >= args.min_swing
    earlier = start - args.periods / lo_hz
    if divides and earlier >= time[0]:
        before = quadrature_error({name: measure.tone(time, line, lo_hz, earlier, start) for name, line in lines.items()})
        if abs(error - before) > args.settled_deg:
            raise MeasureError(f"{path.name}: the quadrature error moved from {before:.3f} to {error:.3f} degrees "
                               f"over the last two windows, more than {args.settled_deg} degrees")
    return abs(phasors["i"]), abs(phasors["q"]), error, divides


def divider(folder, args):
    """The I/Q LO path over its steps. quadrature_error_deg is the nominal step's (0 dBm, 4.9 GHz),
    signed; quadrature_error_worst_deg the largest magnitude over every step; least_swing_mv the
    least I or Q amplitude at the quads' gates over every step. With args.nominal_only the run holds
    the nominal step alone."""
    swings, errors, divides, nominal = [], [], [], None
    for dbm, clock_hz in DIVIDER_STEPS[:1] if args.nominal_only else DIVIDER_STEPS:
        name = f"divider_{dbm}dbm_{clock_hz / 1e9:.1f}ghz.txt"
        i_amplitude, q_amplitude, error, good = divider_step(folder / name, clock_hz, args)
        swings += [i_amplitude, q_amplitude]
        errors.append(error)
        divides.append(good)
        if nominal is None:
            nominal = (error, i_amplitude, q_amplitude)
    return {"divides": float(all(divides)), "least_swing_mv": min(swings) * 1e3,
            "quadrature_error_deg": nominal[0], "quadrature_error_worst_deg": max(abs(e) for e in errors),
            "gain_imbalance_db": abs(20 * math.log10(nominal[1] / nominal[2]))}


def divided_from(time, line, lo_hz, least):
    """First time from which every window of four f_LO periods, stepped by one, holds at least
    least of tone at f_LO up to the end of the run; None if the last window does not."""
    span = 4 / lo_hz
    starts = np.arange(time[0], time[-1] - span, 1 / lo_hz)
    held = [abs(measure.tone(time, line, lo_hz, start, start + span)) >= least for start in starts]
    if not held or not held[-1]:
        return None
    first = len(held)
    while first > 0 and held[first - 1]:
        first -= 1
    return starts[first]


def divider_start(folder, args):
    """When the divider's I and Q lines hold 200 mV or more at f_LO for good in the runs with the
    bank's lines rising and with the supply rising, and the I line's swing and rate over the last
    5 ns of the run with lo2_in absent; the rate is 0 where the swing is under 20 mV."""
    figures = {}
    lo_hz = 4.9e9 / 2
    for run in ("lines", "supply"):
        data = measure.read_wrdata(folder / f"divider_start_{run}.txt")
        time = column(data, "time")
        times = []
        for name in ("i", "q"):
            line = column(data, f"v(xquad_{name}.gate_p)") - column(data, f"v(xquad_{name}.gate_n)")
            start = divided_from(time, line, lo_hz, args.min_swing)
            if start is None:
                raise MeasureError(f"the {run} run's {name.upper()} line never holds {args.min_swing * 1e3:.0f} mV at f_LO")
            times.append(start)
        figures[f"{run}_divided_ns"] = max(times) * 1e9
    data = measure.read_wrdata(folder / "divider_start_free.txt")
    time = column(data, "time")
    line = column(data, "v(xquad_i.gate_p)") - column(data, "v(xquad_i.gate_n)")
    late = time >= time[-1] - 5e-9
    amplitude = (line[late].max() - line[late].min()) / 2
    figures["free_running_mv"] = amplitude * 1e3
    figures["free_running_ghz"] = rising_frequency(time[late], line[late]) / 1e9 if amplitude >= 0.02 else 0.0
    return figures


def compression_curve(folder, args):
    """(available RF levels in dBm, conversion gains in dB) of a stepped compression run."""
    data = measure.read_wrdata(folder / "compression.txt")
    time = column(data, "time")
    if_period = 1 / args.if_hz
    steps = measure.plateaus(time, column(data, "v(rf_level)"), args.hold)
    if len(steps) < 2:
        raise MeasureError(f"the run holds {len(steps)} RF levels for {args.hold:.3g} s or more; it needs two or more")
    differential = column(data, "v(if_p)") - column(data, "v(if_n)")
    levels, gains = [], []
    for begin, end, _ in steps:
        start = end - if_period
        if start < begin:
            raise MeasureError(f"the level held from {begin:.4g} s is shorter than an IF period")
        emf = abs(measure.tone(time, column(data, "v(rf_emf)"), args.rf_hz, start, end))
        levels.append(measure.available_dbm(emf))
        gains.append(measure.conversion_gain_db(abs(measure.tone(time, differential, args.if_hz, start, end)), emf))
    return levels, gains


def compression(folder, args):
    levels, gains = compression_curve(folder, args)
    return {"ip1db_dbm": measure.compression_point(levels, gains), "small_signal_gain_db": gains[0]}


def power_down(folder, args):
    """Off current, off gate levels and wake-up of a chain run with en low, then rising at args.edge.

    Columns named gate_NAME hold each gate's distance from its off rail, block_NAME a quantity
    that follows one block's current (a current, or the drop over its loads), rail_NAME the drop
    over a power switch.
    """
    data = measure.read_wrdata(folder / "power_down.txt")
    time = column(data, "time")
    edge, stop = args.edge, time[-1]
    off = (edge - args.off_window, edge)
    final = (stop - args.final_window, stop)
    supply = -column(data, "i(vvdd)")
    gates = {name: measure.mean_over(time, values, *off) for name, values in data.items() if name.startswith("gate_")}
    blocks = {name: values for name, values in data.items() if name.startswith("block_")}
    rails = {name: values for name, values in data.items() if name.startswith("rail_")}
    if not gates or not blocks or not rails:
        raise MeasureError("the run holds no gate_, block_ or rail_ vectors")
    figures = {"off_current_ua": measure.mean_over(time, supply, *off) * 1e6,
               "off_gate_worst_mv": max(gates.values()) * 1e3}
    waits = {"supply": measure.settling_time(time, supply, edge, final, 0.05 * abs(measure.mean_over(time, supply, *final)))}
    for name, values in blocks.items():
        level = abs(measure.mean_over(time, values, *final))
        if not level > 0:
            raise MeasureError(f"{name} is zero at the end of the run")
        waits[name] = measure.settling_time(time, values, edge, final, 0.05 * level)
    common = (column(data, "v(if_p)") + column(data, "v(if_n)")) / 2
    waits["if_common_mode"] = measure.settling_time(time, common, edge, final, 0.010)
    figures["wake_up_us"] = max(waits.values()) * 1e6
    for name, values in sorted(waits.items()):
        print(f"settled {name} after {values * 1e6:.3f} us", file=sys.stderr)
    for name, values in sorted(gates.items()):
        print(f"off {name[5:]} {values * 1e3:.3f} mV from its off rail", file=sys.stderr)
    figures["on_current_ma"] = measure.mean_over(time, supply, *final) * 1e3
    figures["reference_headroom_mv"] = measure.mean_over(time, column(data, "reference_headroom"), *final) * 1e3
    figures["reference_ua"] = measure.mean_over(time, column(data, "i(vreference_meter)"), *final) * 1e6
    for name, values in sorted(rails.items()):
        figures[f"{name[5:]}_drop_mv"] = measure.mean_over(time, values, *final) * 1e3
    return figures


BENCHES = {"chain": chain, "carrier": carrier, "lna": lna, "stability": stability, "balun": balun, "loop": loop,
           "offset": offset, "lo_drive": lo_drive, "compression": compression, "power_down": power_down,
           "divider": divider, "divider_start": divider_start, "iq_chain": iq_chain}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the figures of one nemix bench run as name = value lines.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", type=Path, default=None, help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--rf-hz", type=float, default=2.46e9)
    parser.add_argument("--lo-hz", type=float, default=2.45e9)
    parser.add_argument("--if-hz", type=float, default=10e6)
    parser.add_argument("--hz", type=float, default=2.45e9, help="spot frequency of an AC figure")
    parser.add_argument("--low", type=float, default=2.4e9, help="band start, Hz")
    parser.add_argument("--high", type=float, default=2.5e9, help="band stop, Hz")
    parser.add_argument("--periods", type=int, default=1, help="whole periods in the measurement window")
    parser.add_argument("--settle", type=float, default=5e-9, help="least time before the window, s")
    parser.add_argument("--reference-settle", type=float, default=20e-9,
                        help="least time before the window of the carrier bench's run without the carrier, s")
    parser.add_argument("--hold", type=float, default=100e-9, help="least time an RF level is held, s")
    parser.add_argument("--nodes", nargs=2, default=["bias", "middle"], metavar=("FIRST", "SECOND"),
                        help="the loop bench's two injected nodes, each run in loop_NODE.txt (default: bias middle)")
    parser.add_argument("--edge", type=float, default=2e-6, help="time of the power-down bench's en edge, s")
    parser.add_argument("--min-swing", type=float, default=0.2, help="least LO amplitude at a quad's gates that a divider step must give, V")
    parser.add_argument("--settled-deg", type=float, default=0.2, help="largest change of a divider step's quadrature error between its last two windows, degrees")
    parser.add_argument("--nominal-only", action="store_true", help="the divider run holds its nominal step alone")
    parser.add_argument("--off-window", type=float, default=0.5e-6, help="window before the en edge, s")
    parser.add_argument("--final-window", type=float, default=1e-6, help="window at the end of the run, s")
    args = parser.parse_args(argv)
    folder = args.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        parser.error("no run folder: give --dir or set SIGNOFF_DIR")
    try:
        figures = BENCHES[args.bench](Path(folder), args)
    except MeasureError as error:
        print(f"Error: {args.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"Error: {args.bench}: {name} is not a number", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
