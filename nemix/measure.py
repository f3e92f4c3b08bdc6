import math
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
T0 = 290.0


class MeasureError(Exception):
    """The data can't give the figure; the bench run must fail."""


# READING NGSPICE OUTPUT

def read_wrdata(path):
    """Columns of a file written by wrdata with wr_singlescale and wr_vecnames, by vector name.

    A complex vector takes two columns under one name, and comes back complex.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path} holds no data")
    names = lines[0]
    try:
        data = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise MeasureError(f"{path}: {data.shape[1] if data.ndim == 2 else '?'} columns under {len(names)} names")
    columns, index = {}, 0
    while index < len(names):
        name = names[index].lower()
        if index + 1 < len(names) and names[index + 1].lower() == name:
            columns[name] = data[:, index] + 1j * data[:, index + 1]
            index += 2
        else:
            columns[name] = data[:, index]
            index += 1
    if not np.all(np.isfinite(np.abs(np.concatenate([np.atleast_1d(column) for column in columns.values()])))):
        raise MeasureError(f"{path} holds a value that is not a number")
    return columns


def printed(path, name):
    """A figure that a bench printed as 'name = value' in its log."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == name and words[1] == "=":
            try:
                return float(words[2])
            except ValueError:
                raise MeasureError(f"{path}: unreadable {name}: {words[2]}") from None
    raise MeasureError(f"no {name} in {path}")


def column(columns, name):
    try:
        return columns[name.lower()]
    except KeyError:
        raise MeasureError(f"no vector {name}; there are {', '.join(columns)}") from None


# TONES

def tone(time, signal, frequency, start, stop):
    """Complex amplitude of one tone over [start, stop], which must hold whole periods of it."""
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    periods = (stop - start) * frequency
    if stop <= start or abs(periods - round(periods)) > 1e-3 or round(periods) < 1:
        raise MeasureError(f"{start:.4g} to {stop:.4g} s is not a whole number of periods of {frequency:.4g} Hz")
    if time[0] > start + 1e-15 or time[-1] < stop - 1e-15:
        raise MeasureError(f"the run covers {time[0]:.4g} to {time[-1]:.4g} s, not the window {start:.4g} to {stop:.4g} s")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase")
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    values = np.interp(grid, time, signal)
    phasor = np.exp(-2j * math.pi * frequency * grid)
    return 2 * np.trapezoid(values * phasor, grid) / (stop - start)


def mean_over(time, signal, start, stop):
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    if stop <= start or time[0] > start + 1e-15 or time[-1] < stop - 1e-15:
        raise MeasureError(f"the run covers {time[0]:.4g} to {time[-1]:.4g} s, not {start:.4g} to {stop:.4g} s")
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    return np.trapezoid(np.interp(grid, time, signal), grid) / (stop - start)


def db20(ratio):
    ratio = abs(ratio)
    if not ratio > 0:
        raise MeasureError(f"a ratio of {ratio} has no decibel value")
    return 20 * math.log10(ratio)


def available_dbm(emf_amplitude, source_ohms=50.0):
    """Available power of a sine source, from its open-circuit amplitude."""
    return 10 * math.log10((emf_amplitude / 2) ** 2 / (2 * source_ohms) / 1e-3)


def conversion_gain_db(if_amplitude, emf_amplitude):
    """IF amplitude over the available RF voltage amplitude, half the source emf."""
    return db20(if_amplitude / (emf_amplitude / 2))


# SMALL-SIGNAL FIGURES

def s11_from_port(port_voltage, emf=1.0):
    """Reflection at a port driven by an emf behind the reference impedance."""
    return 2 * np.asarray(port_voltage) / emf - 1


def noise_figure_db(added_input_noise):
    """Noise figure from the input-referred noise density (V/sqrt(Hz)) of all but the 50 ohm source.

    The source's own noise is added at 290 K here, which defines F whatever the circuit's temperature.
    """
    added = np.asarray(added_input_noise, float) ** 2
    if np.any(added < 0) or not np.all(np.isfinite(added)):
        raise MeasureError("the input noise is not a finite density")
    source = 4 * BOLTZMANN * T0 * 50.0
    return 10 * np.log10(1 + added / source)


def edwards_sinsky_mu(s11, s21, s12, s22):
    s11, s21, s12, s22 = (np.asarray(value, complex) for value in (s11, s21, s12, s22))
    delta = s11 * s22 - s12 * s21
    return (1 - abs(s11) ** 2) / (abs(s22 - delta * np.conj(s11)) + abs(s12 * s21))


def band(frequency, values, low, high):
    """The values inside [low, high]; the sweep must reach both ends."""
    frequency = np.asarray(frequency, float)
    if frequency.min() > low * (1 + 1e-9) or frequency.max() < high * (1 - 1e-9):
        raise MeasureError(f"the sweep covers {frequency.min():.4g} to {frequency.max():.4g} Hz, not {low:.4g} to {high:.4g} Hz")
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    return np.asarray(values)[inside]


def two_node_loop_gain(z11, z12, z21, z22):
    """Loop gain through two nodes from their impedance matrix, positive at DC for negative feedback.

    z11 and z21 are the two node voltages for a unit current into node 1, z12 and z22 those for
    node 2. Each node keeps its own load: the gain is -y12 y21 / (y11 y22) of the inverse.
    """
    z11, z12, z21, z22 = (np.asarray(value, complex) for value in (z11, z12, z21, z22))
    if np.any(z11 * z22 == 0):
        raise MeasureError("a node impedance is zero, so the loop can't be opened there")
    return -z12 * z21 / (z11 * z22)


def phase_margin(frequency, loop_gain):
    """(phase margin in degrees, frequency) at the worst crossing of unity gain.

    The sweep must start above unity with the phase near 0, as a negative-feedback loop does, and
    fall through unity inside it. The phase is unwrapped from the low end.
    """
    frequency, loop_gain = np.asarray(frequency, float), np.asarray(loop_gain, complex)
    if len(frequency) < 2 or len(frequency) != len(loop_gain) or np.any(np.diff(frequency) <= 0):
        raise MeasureError("the loop sweep needs two or more rising frequencies, each with a gain")
    magnitude = np.abs(loop_gain)
    if magnitude[0] <= 1:
        raise MeasureError(f"the loop gain is {magnitude[0]:.3g} at {frequency[0]:.4g} Hz, not above 1")
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    if abs(phase[0]) > 45:
        raise MeasureError(f"the loop phase is {phase[0]:.1f} degrees at {frequency[0]:.4g} Hz, so it is not negative feedback there")
    level = np.log(magnitude)
    found = []
    for index in np.nonzero((level[:-1] > 0) & (level[1:] <= 0))[0]:
        share = level[index] / (level[index] - level[index + 1])
        crossing = math.exp(math.log(frequency[index]) + share * math.log(frequency[index + 1] / frequency[index]))
        found.append((180 + phase[index] + share * (phase[index + 1] - phase[index]), crossing))
    if not found:
        raise MeasureError(f"the loop gain stays above 1 up to {frequency[-1]:.4g} Hz")
    return min(found)


def balun_error(positive, negative):
    """Gain imbalance (dB) and distance of the phase difference from 180 degrees, both as magnitudes."""
    ratio = complex(positive) / complex(negative)
    phase = math.degrees(math.atan2(ratio.imag, ratio.real))
    return abs(db20(ratio)), 180 - abs(phase)


# COMPRESSION

def compression_point(levels_dbm, gains_db, drop_db=1.0):
    """Input level where the gain has fallen drop_db below that at the lowest level.

    Levels must rise. The point is interpolated between the two levels that bracket it, and there
    must be such a pair: a curve that never falls by drop_db has no compression point here.
    """
    levels, gains = np.asarray(levels_dbm, float), np.asarray(gains_db, float)
    if len(levels) != len(gains) or len(levels) < 2:
        raise MeasureError("the compression sweep needs two or more levels, each with a gain")
    if np.any(np.diff(levels) <= 0):
        raise MeasureError("the RF levels do not rise")
    target = gains[0] - drop_db
    for index in range(1, len(levels)):
        if gains[index] < target:
            low, high = gains[index - 1], gains[index]
            share = (low - target) / (low - high)
            return levels[index - 1] + share * (levels[index] - levels[index - 1])
    raise MeasureError(f"the gain fell {gains[0] - gains.min():.2f} dB by {levels[-1]:.1f} dBm, less than {drop_db} dB, so nothing brackets the point")


def plateaus(time, amplitude, least_duration):
    """(start, stop, level) of each stretch where a stepped amplitude holds still for least_duration."""
    time, amplitude = np.asarray(time, float), np.asarray(amplitude, float)
    found, begin = [], 0
    tolerance = 1e-6 * max(np.max(np.abs(amplitude)), 1e-30)
    for index in range(1, len(time) + 1):
        if index == len(time) or abs(amplitude[index] - amplitude[begin]) > tolerance:
            if time[index - 1] - time[begin] >= least_duration * (1 - 1e-6):
                found.append((time[begin], time[index - 1], float(amplitude[begin])))
            begin = index
    return found


# SETTLING

def settling_time(time, signal, start, final_window, tolerance):
    """Time from start until the signal last leaves a band of +-tolerance around its mean over
    final_window (start, stop), which must lie after start and inside the run. The run is too short
    to tell where the signal still drifts by a quarter of the band between the two halves of the
    final window, or leaves the band inside it."""
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    low, high = final_window
    if not start < low < high:
        raise MeasureError(f"the final window {low:.4g} to {high:.4g} s does not follow the start at {start:.4g} s")
    if not tolerance > 0:
        raise MeasureError("the settling band must be wider than zero")
    final = mean_over(time, signal, low, high)
    middle = (low + high) / 2
    drift = mean_over(time, signal, middle, high) - mean_over(time, signal, low, middle)
    if abs(drift) > tolerance / 4:
        raise MeasureError(f"still drifting by {abs(drift):.3g} over the final window, against a band of {tolerance:.3g}")
    outside = (time >= start) & (np.abs(signal - final) > tolerance)
    if not np.any(outside):
        return 0.0
    last = time[outside][-1]
    if last >= low:
        raise MeasureError(f"still {abs(signal[time == last][0] - final):.3g} from its final value at {last:.4g} s, inside the final window")
    index = int(np.nonzero(time == last)[0][-1])
    return time[index + 1] - start
