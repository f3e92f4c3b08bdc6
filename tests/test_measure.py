import math

import numpy as np
import pytest

from nemix import measure
from nemix.measure import MeasureError


def uneven_time(stop, points, seed=7):
    steps = np.random.default_rng(seed).uniform(0.5, 1.5, points)
    return np.concatenate([[0], np.cumsum(steps)]) * stop / np.sum(steps)


# TONES

def test_tone_gives_amplitude_and_phase():
    time = uneven_time(200e-9, 40000)
    signal = 0.3 * np.cos(2 * math.pi * 10e6 * time + 0.5) + 0.05 * np.cos(2 * math.pi * 20e6 * time) + 0.2
    phasor = measure.tone(time, signal, 10e6, 100e-9, 200e-9)
    assert abs(phasor) == pytest.approx(0.3, rel=1e-4)
    assert np.angle(phasor) == pytest.approx(0.5, abs=1e-3)


def test_tone_sees_a_sine_not_a_cosine():
    time = uneven_time(100e-9, 20000)
    phasor = measure.tone(time, np.sin(2 * math.pi * 10e6 * time), 10e6, 0, 100e-9)
    assert np.angle(phasor) == pytest.approx(-math.pi / 2, abs=1e-3)


def test_tone_refuses_part_of_a_period():
    time = np.linspace(0, 200e-9, 2001)
    with pytest.raises(MeasureError, match="whole number"):
        measure.tone(time, np.zeros_like(time), 10e6, 0, 150e-9)


def test_tone_refuses_a_window_outside_the_run():
    time = np.linspace(0, 100e-9, 1001)
    with pytest.raises(MeasureError, match="not the window"):
        measure.tone(time, np.zeros_like(time), 10e6, 50e-9, 150e-9)


def test_mean_over_a_window():
    time = uneven_time(100e-9, 5000)
    signal = 3e-3 + 0.1 * np.sin(2 * math.pi * 2.45e9 * time)
    assert measure.mean_over(time, signal, 100e-9 - 49 / 2.45e9, 100e-9) == pytest.approx(3e-3, abs=2e-5)


def test_available_power_and_gain():
    assert measure.available_dbm(2e-3) == pytest.approx(-50.0, abs=1e-9)
    assert measure.conversion_gain_db(10 ** (15 / 20) * 1e-3, 2e-3) == pytest.approx(15.0, abs=1e-9)
    assert measure.conversion_gain_db(1e-3, 2e-3) == pytest.approx(0.0, abs=1e-9)


def test_db_of_nothing_fails():
    with pytest.raises(MeasureError):
        measure.db20(0.0)


# SMALL-SIGNAL FIGURES

def test_s11_of_match_open_and_short():
    reflection = measure.s11_from_port(np.array([0.5, 1.0, 0.0]))
    assert reflection == pytest.approx([0, 1, -1])


def test_noise_figure_of_a_matched_pad_at_85_c(ngspice):
    folder = ngspice("attenuator_3db.sp")
    data = measure.read_wrdata(folder / "attenuator_noise.txt")
    figure = measure.noise_figure_db(data["inoise_spectrum"])
    assert figure == pytest.approx([3.49] * 3, abs=0.01)


def test_noise_figure_of_a_noiseless_two_port_is_zero():
    assert measure.noise_figure_db([0.0]) == pytest.approx([0.0])


def test_mu_of_a_pad_and_of_an_unstable_two_port():
    assert measure.edwards_sinsky_mu(0, 0.7071068, 0.7071068, 0) == pytest.approx(2.0, rel=1e-6)
    assert measure.edwards_sinsky_mu(0.5, 4.0, 0.3, 0.5) < 1


def test_mu_depends_on_which_port_is_the_input():
    forward = measure.edwards_sinsky_mu(0.2, 2.0, 0.05, 0.8)
    reverse = measure.edwards_sinsky_mu(0.8, 0.05, 2.0, 0.2)
    assert forward != pytest.approx(reverse)


def two_pole_loop(frequency, low_gain=100.0, first=1e5, second=1e7):
    return low_gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))


def two_pole_margin(low_gain, first, second):
    """Phase margin of two_pole_loop by bisection on the magnitude."""
    low, high = first, 1e3 * second
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(two_pole_loop(middle, low_gain, first, second)) > 1:
            low = middle
        else:
            high = middle
    return 180 - math.degrees(math.atan(low / first) + math.atan(low / second)), low


def test_phase_margin_of_a_two_pole_loop():
    frequency = np.logspace(3, 10, 281)
    margin, crossing = measure.phase_margin(frequency, two_pole_loop(frequency))
    known_margin, known_crossing = two_pole_margin(100.0, 1e5, 1e7)
    assert margin == pytest.approx(known_margin, abs=0.2)
    assert crossing == pytest.approx(known_crossing, rel=0.01)


def test_phase_margin_takes_the_worst_crossing():
    frequency = np.logspace(3, 10, 561)
    gain = two_pole_loop(frequency) * (1 + 30 / (1 + ((frequency - 3e7) / 3e6) ** 2))
    margin, crossing = measure.phase_margin(frequency, gain)
    assert crossing > 2e7
    assert margin < two_pole_margin(100.0, 1e5, 1e7)[0]


def test_phase_margin_refuses_bad_loops():
    frequency = np.logspace(3, 10, 281)
    with pytest.raises(MeasureError, match="not negative feedback"):
        measure.phase_margin(frequency, -two_pole_loop(frequency))
    with pytest.raises(MeasureError, match="not above 1"):
        measure.phase_margin(frequency, two_pole_loop(frequency, low_gain=0.5))
    with pytest.raises(MeasureError, match="stays above 1"):
        measure.phase_margin(frequency, two_pole_loop(frequency, first=1e12, second=1e13))
    with pytest.raises(MeasureError, match="rising"):
        measure.phase_margin(frequency[::-1], two_pole_loop(frequency))


def test_two_node_loop_gain_inverts_the_impedances():
    admittance = np.array([[2e-3 + 1e-4j, 5e-3], [-7e-3, 1e-3 + 3e-4j]])
    impedance = np.linalg.inv(admittance)
    gain = measure.two_node_loop_gain(impedance[0, 0], impedance[0, 1], impedance[1, 0], impedance[1, 1])
    known = -admittance[0, 1] * admittance[1, 0] / (admittance[0, 0] * admittance[1, 1])
    assert gain == pytest.approx(known)


def test_two_node_loop_opened_in_ngspice(ngspice):
    folder = ngspice("two_node_loop.sp")
    into_bias = measure.read_wrdata(folder / "loop_bias.txt")
    into_middle = measure.read_wrdata(folder / "loop_middle.txt")
    gain = measure.two_node_loop_gain(into_bias["bias"], into_middle["bias"], into_bias["middle"], into_middle["middle"])
    frequency = into_bias["frequency"]
    first, second = 1 / (2 * math.pi * 1e3 * 1e-9), 1 / (2 * math.pi * 1e3 * 10e-12)
    assert gain == pytest.approx(two_pole_loop(frequency, 100.0, first, second), rel=1e-3)
    margin, _ = measure.phase_margin(frequency, gain)
    assert margin == pytest.approx(two_pole_margin(100.0, first, second)[0], abs=0.2)


def test_balun_error_in_both_orders():
    positive = 1.0
    negative = 10 ** (-1 / 20) * np.exp(1j * math.radians(-175))
    assert measure.balun_error(positive, negative) == pytest.approx((1.0, 5.0))
    assert measure.balun_error(negative, positive) == pytest.approx((1.0, 5.0))


def test_balun_error_of_outputs_in_phase():
    assert measure.balun_error(1.0, 1.0) == pytest.approx((0.0, 180.0))


def test_band_needs_both_ends():
    with pytest.raises(MeasureError):
        measure.band([2.41e9, 2.5e9], [1, 2], 2.4e9, 2.5e9)
    assert list(measure.band([2.3e9, 2.4e9, 2.5e9, 2.6e9], [1, 2, 3, 4], 2.4e9, 2.5e9)) == [2, 3]


# COMPRESSION

def test_compression_point_is_interpolated():
    levels = [-50, -45, -40]
    assert measure.compression_point(levels, [20, 18.75, 17.5]) == pytest.approx(-46.0)


def test_compression_point_of_a_soft_curve():
    levels = np.arange(-50.0, -9.0, 3.0)
    saturation = 10 ** (-25 / 10)
    gains = 20 - 10 * np.log10(1 + 10 ** (levels / 10) / saturation)
    known = 10 * np.log10((10 ** 0.1 - 1) * saturation)
    assert measure.compression_point(levels, gains) == pytest.approx(known, abs=0.3)


def test_compression_takes_the_first_crossing():
    assert measure.compression_point([-50, -40, -30, -20], [20, 18.5, 20, 17]) == pytest.approx(-50 + 10 / 1.5)
    assert measure.compression_point([-50, -40, -30, -20], [20, 19.5, 18.5, 20]) == pytest.approx(-35.0)


def test_a_curve_that_never_compresses_fails():
    with pytest.raises(MeasureError, match="nothing brackets"):
        measure.compression_point([-50, -40, -30, -20], [20, 19.9, 19.7, 19.5])


def test_levels_must_rise():
    with pytest.raises(MeasureError):
        measure.compression_point([-40, -50], [20, 10])


def test_plateaus_of_a_stepped_amplitude():
    time = np.linspace(0, 300e-9, 3001)
    amplitude = np.where(time < 100e-9, 1e-3, np.where(time < 210e-9, 2e-3, 4e-3))
    steps = measure.plateaus(time, amplitude, 80e-9)
    assert [round(level, 6) for _, _, level in steps] == [1e-3, 2e-3, 4e-3]
    assert steps[1][0] == pytest.approx(100e-9, abs=1e-10)


# READING

def test_read_wrdata_joins_complex_columns(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(" frequency v(a) v(a) v(b)\n 1e9 0.5 -0.25 2\n 2e9 1 0 3\n")
    data = measure.read_wrdata(path)
    assert data["v(a)"][0] == pytest.approx(0.5 - 0.25j)
    assert list(data["v(b)"]) == [2, 3]


def test_read_wrdata_fails_on_missing_and_garbled(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        measure.read_wrdata(tmp_path / "none.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" time v(a)\n 0 1\n 1e-9 nan\n")
    with pytest.raises(MeasureError):
        measure.read_wrdata(garbled)
    short = tmp_path / "short.txt"
    short.write_text(" time v(a) v(b)\n 0 1\n")
    with pytest.raises(MeasureError):
        measure.read_wrdata(short)


def test_printed_figure_is_read(tmp_path):
    log = tmp_path / "post.log"
    log.write_text("conv_gain_db = 19.7\niip2_dbm = 26.5\n")
    assert measure.printed(log, "iip2_dbm") == 26.5


def test_printed_figure_missing_or_garbled_fails(tmp_path):
    log = tmp_path / "post.log"
    log.write_text("iip2_dbm = nope\n")
    with pytest.raises(MeasureError):
        measure.printed(log, "iip2_dbm")
    with pytest.raises(MeasureError):
        measure.printed(log, "conv_gain_db")
    with pytest.raises(MeasureError):
        measure.printed(tmp_path / "absent.log", "iip2_dbm")
