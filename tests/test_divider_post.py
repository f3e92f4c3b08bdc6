import math

import numpy as np
import pytest

from nemix import post
from test_post import figures, write

NAMES = ["time", "v(xquad_i.gate_p)", "v(xquad_i.gate_n)", "v(xquad_q.gate_p)", "v(xquad_q.gate_n)"]


def step_file(path, clock_hz, error_deg=0.0, amplitude=0.3, q_hz=None, stop=14e-9):
    """One divider step: I and Q differential tones at half the clock, Q trailing I by 90 degrees
    plus error_deg, each line split evenly about 0.8 V."""
    time = np.linspace(0, stop, int(round(stop / 2e-12)) + 1)
    lo_hz = clock_hz / 2
    i_line = amplitude * np.cos(2 * math.pi * lo_hz * time)
    q_line = amplitude * np.cos(2 * math.pi * (q_hz or lo_hz) * time - math.radians(90 + error_deg))
    write(path, NAMES, np.column_stack([time, 0.8 + i_line / 2, 0.8 - i_line / 2, 0.8 + q_line / 2, 0.8 - q_line / 2]))


def divider_run(folder, errors=None, changes=None):
    for index, (dbm, clock_hz) in enumerate(post.DIVIDER_STEPS):
        keywords = (changes or {}).get(index, {})
        error = errors[index] if errors else 0.0
        step_file(folder / f"divider_{dbm}dbm_{clock_hz / 1e9:.1f}ghz.txt", clock_hz, error, **keywords)


def run(folder, *extra):
    return post.main(["divider", "--dir", str(folder), "--periods", "10", "--settle", "8e-9", *extra])


def test_divider_in_quadrature(tmp_path, capsys):
    divider_run(tmp_path)
    assert run(tmp_path) == 0
    found = figures(capsys)
    assert found["divides"] == 1
    assert found["least_swing_mv"] == pytest.approx(300, rel=1e-3)
    assert found["quadrature_error_deg"] == pytest.approx(0, abs=0.01)
    assert found["gain_imbalance_db"] == pytest.approx(0, abs=0.01)


@pytest.mark.parametrize("errors", [[2, -4, 0, 3, 0, 0, 1], [2, 3, 0, -4, 0, 0, 1]])
def test_divider_error_is_signed_and_the_worst_step_is_taken(tmp_path, capsys, errors):
    divider_run(tmp_path, errors)
    assert run(tmp_path) == 0
    found = figures(capsys)
    assert found["quadrature_error_deg"] == pytest.approx(2, abs=0.01)
    assert found["quadrature_error_worst_deg"] == pytest.approx(4, abs=0.01)


def test_divider_q_leading_gives_a_negative_error(tmp_path, capsys):
    divider_run(tmp_path, [-5] * 7)
    assert run(tmp_path) == 0
    assert figures(capsys)["quadrature_error_deg"] == pytest.approx(-5, abs=0.01)


def test_divider_at_the_wrong_rate_does_not_divide(tmp_path, capsys):
    divider_run(tmp_path, changes={4: {"q_hz": 2.3e9}})
    assert run(tmp_path) == 0
    assert figures(capsys)["divides"] == 0


def test_divider_with_too_little_swing_does_not_divide(tmp_path, capsys):
    divider_run(tmp_path, changes={1: {"amplitude": 0.15}})
    assert run(tmp_path) == 0
    found = figures(capsys)
    assert found["divides"] == 0
    assert found["least_swing_mv"] == pytest.approx(150, rel=1e-3)


def test_divider_nominal_step_alone(tmp_path, capsys):
    step_file(tmp_path / "divider_0dbm_4.9ghz.txt", 4.9e9, 1.5)
    assert run(tmp_path, "--nominal-only") == 0
    assert figures(capsys)["quadrature_error_worst_deg"] == pytest.approx(1.5, abs=0.01)


def test_divider_with_a_missing_step_fails(tmp_path):
    divider_run(tmp_path)
    (tmp_path / "divider_6dbm_5.0ghz.txt").unlink()
    assert run(tmp_path) == 1


def test_divider_run_too_short_fails(tmp_path):
    divider_run(tmp_path)
    step_file(tmp_path / "divider_0dbm_4.9ghz.txt", 4.9e9, stop=9e-9)
    assert run(tmp_path) == 1


def start_file(path, onset, stop, frequency=2.45e9):
    time = np.linspace(0, stop, int(round(stop / 5e-12)) + 1)
    envelope = np.where(time >= onset, 0.3, 0.01)
    i_line = envelope * np.cos(2 * math.pi * frequency * time)
    q_line = envelope * np.sin(2 * math.pi * frequency * time)
    write(path, NAMES, np.column_stack([time, 0.8 + i_line / 2, 0.8 - i_line / 2, 0.8 + q_line / 2, 0.8 - q_line / 2]))


def test_divider_start_times_and_free_running_rate(tmp_path, capsys):
    start_file(tmp_path / "divider_start_lines.txt", 30e-9, 150e-9)
    start_file(tmp_path / "divider_start_supply.txt", 80e-9, 150e-9)
    start_file(tmp_path / "divider_start_free.txt", 0, 80e-9, frequency=3.1e9)
    assert post.main(["divider_start", "--dir", str(tmp_path)]) == 0
    found = figures(capsys)
    assert found["lines_divided_ns"] == pytest.approx(30, abs=0.5)
    assert found["supply_divided_ns"] == pytest.approx(80, abs=0.5)
    assert found["free_running_ghz"] == pytest.approx(3.1, rel=1e-3)
    assert found["free_running_mv"] == pytest.approx(300, rel=1e-2)


def test_divider_start_that_never_divides_fails(tmp_path):
    start_file(tmp_path / "divider_start_lines.txt", 200e-9, 150e-9)
    start_file(tmp_path / "divider_start_supply.txt", 80e-9, 150e-9)
    start_file(tmp_path / "divider_start_free.txt", 0, 40e-9)
    assert post.main(["divider_start", "--dir", str(tmp_path)]) == 1


def test_divider_step_still_settling_fails(tmp_path):
    divider_run(tmp_path)
    path = tmp_path / "divider_0dbm_4.9ghz.txt"
    time = np.linspace(0, 14e-9, 7001)
    drift = np.radians(1.0) * time / 14e-9 * 3
    i_line = 0.3 * np.cos(2 * math.pi * 2.45e9 * time)
    q_line = 0.3 * np.cos(2 * math.pi * 2.45e9 * time - math.pi / 2 - drift)
    write(path, NAMES, np.column_stack([time, 0.8 + i_line / 2, 0.8 - i_line / 2, 0.8 + q_line / 2, 0.8 - q_line / 2]))
    assert run(tmp_path) == 1


def test_divider_start_static_without_a_clock_gives_no_rate(tmp_path, capsys):
    start_file(tmp_path / "divider_start_lines.txt", 30e-9, 150e-9)
    start_file(tmp_path / "divider_start_supply.txt", 80e-9, 150e-9)
    start_file(tmp_path / "divider_start_free.txt", 100e-9, 80e-9)
    assert post.main(["divider_start", "--dir", str(tmp_path)]) == 0
    found = figures(capsys)
    assert found["free_running_ghz"] == 0
    assert found["free_running_mv"] == pytest.approx(10, rel=1e-2)
