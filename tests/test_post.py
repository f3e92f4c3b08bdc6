import math

import numpy as np
import pytest

from nemix import post


def write(path, names, rows):
    lines = [" " + " ".join(names)] + [" " + " ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def figures(capsys):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in capsys.readouterr().out.splitlines()}


def chain_run(folder, gain_db, milliamps=10.0, vdd=1.2):
    time = np.linspace(0, 130e-9, 130001)
    emf = 2e-3 * np.sin(2 * math.pi * 2.46e9 * time)
    amplitude = 1e-3 * 10 ** (gain_db / 20)
    if_p = 0.7 + amplitude / 2 * np.sin(2 * math.pi * 10e6 * time)
    if_n = 0.7 - amplitude / 2 * np.sin(2 * math.pi * 10e6 * time)
    current = -milliamps * 1e-3 * np.ones_like(time)
    gate = 5e-3 * np.sin(2 * math.pi * 2.46e9 * time)
    lo = 0.15 * np.sin(2 * math.pi * 2.45e9 * time)
    names = ["time", "v(rf_emf)", "v(if_p)", "v(if_n)", "i(vvdd)", "v(vdd)",
             "v(xdut.xcore.mix_rf_p)", "v(xdut.xcore.mix_rf_n)", "v(xdut.xcore.mix_lo_p)", "v(xdut.xcore.mix_lo_n)"]
    write(folder / "chain.txt", names, np.column_stack([time, emf, if_p, if_n, current, vdd * np.ones_like(time),
                                                        0.8 + gate, 0.8 - gate, 1.0 + lo, 1.0 - lo]))


def test_chain_figures(tmp_path, capsys):
    chain_run(tmp_path, 22.0)
    assert post.main(["chain", "--dir", str(tmp_path), "--settle", "20e-9"]) == 0
    found = figures(capsys)
    assert found["conv_gain_db"] == pytest.approx(22.0, abs=0.01)
    assert found["rf_available_dbm"] == pytest.approx(-50.0, abs=0.01)
    assert found["supply_mw"] == pytest.approx(12.0, rel=1e-6)
    assert found["if_common_mode_v"] == pytest.approx(0.7, abs=1e-6)
    assert found["lo_amplitude_mv"] == pytest.approx(300.0, rel=1e-3)
    assert found["mixer_gain_db"] == pytest.approx(22.0 - 20 * math.log10(10), abs=0.01)


def test_chain_sign_of_supply(tmp_path, capsys):
    chain_run(tmp_path, 22.0, milliamps=-10.0)
    assert post.main(["chain", "--dir", str(tmp_path)]) == 0
    assert figures(capsys)["supply_mw"] < 0


def test_chain_run_too_short_fails(tmp_path, capsys):
    chain_run(tmp_path, 22.0)
    assert post.main(["chain", "--dir", str(tmp_path), "--settle", "40e-9"]) == 1


def carrier_file(path, gain_db, dc_mv, stop=130e-9, carrier=0.0):
    """One run of the carrier bench: a known gain and differential IF mean, and a carrier tone at f_LO in the emf."""
    time = np.linspace(0, stop, int(round(stop / 2e-12)) + 1)
    emf = 2e-3 * np.sin(2 * math.pi * 2.46e9 * time) + carrier * np.cos(2 * math.pi * 2.45e9 * time)
    amplitude = 1e-3 * 10 ** (gain_db / 20)
    half = (dc_mv * 1e-3 + amplitude * np.sin(2 * math.pi * 10e6 * time)) / 2
    lo = 0.15 * np.sin(2 * math.pi * 2.45e9 * time)
    names = ["time", "v(rf_emf)", "v(if_p)", "v(if_n)", "v(xdut.xcore.mix_lo_p)", "v(xdut.xcore.mix_lo_n)"]
    write(path, names, np.column_stack([time, emf, 0.7 + half, 0.7 - half, 1.0 + lo, 1.0 - lo]))


def carrier_runs(folder, none, in_phase, quadrature):
    """The three files of the carrier bench, each a (gain in dB, IF mean in mV) pair."""
    for name, (gain_db, dc_mv), carrier in (("carrier_none.txt", none, 0.0), ("carrier_in_phase.txt", in_phase, 0.02),
                                            ("carrier_quadrature.txt", quadrature, 0.02)):
        carrier_file(folder / name, gain_db, dc_mv, carrier=carrier)


@pytest.mark.parametrize("worse", ["in_phase", "quadrature"])
def test_carrier_takes_the_worse_phase_in_either_order(tmp_path, capsys, worse):
    low, high = (17.5, 19.0) if worse == "in_phase" else (19.0, 17.5)
    carrier_runs(tmp_path, (20.0, 3.0), (low, 83.0), (high, -117.0))
    assert post.main(["carrier", "--dir", str(tmp_path), "--settle", "20e-9"]) == 0
    found = figures(capsys)
    assert found["gain_no_carrier_db"] == pytest.approx(20.0, abs=0.01)
    assert found["gain_in_phase_db"] == pytest.approx(low, abs=0.01)
    assert found["gain_quadrature_db"] == pytest.approx(high, abs=0.01)
    assert found["gain_with_carrier_db"] == pytest.approx(17.5, abs=0.01)
    assert found["desense_db"] == pytest.approx(2.5, abs=0.01)
    assert found["if_dc_shift_mv"] == pytest.approx(120.0, abs=1e-3)
    assert found["lo_amplitude_mv"] == pytest.approx(300.0, rel=1e-3)


def test_carrier_that_raises_the_gain_gives_a_negative_desense(tmp_path, capsys):
    carrier_runs(tmp_path, (20.0, 0.0), (20.5, 60.0), (21.0, 60.0))
    assert post.main(["carrier", "--dir", str(tmp_path), "--settle", "20e-9"]) == 0
    found = figures(capsys)
    assert found["desense_db"] == pytest.approx(-0.5, abs=0.01)
    assert found["if_dc_shift_mv"] == pytest.approx(60.0, abs=1e-3)


def test_carrier_with_a_missing_run_fails(tmp_path):
    carrier_runs(tmp_path, (20.0, 0.0), (18.0, 80.0), (18.0, 80.0))
    (tmp_path / "carrier_quadrature.txt").unlink()
    assert post.main(["carrier", "--dir", str(tmp_path), "--settle", "20e-9"]) == 1


def test_carrier_with_a_short_run_fails(tmp_path):
    carrier_runs(tmp_path, (20.0, 0.0), (18.0, 80.0), (18.0, 80.0))
    carrier_file(tmp_path / "carrier_in_phase.txt", 18.0, 80.0, stop=110e-9, carrier=0.02)
    assert post.main(["carrier", "--dir", str(tmp_path), "--settle", "20e-9"]) == 1


def test_missing_run_fails(tmp_path):
    for bench in post.BENCHES:
        assert post.main([bench, "--dir", str(tmp_path)]) == 1


def lna_run(folder, s11_db, nf_rows):
    frequency = np.linspace(2.3e9, 2.6e9, 7)
    reflection = 10 ** (np.asarray(s11_db) / 20)
    port = (1 + reflection) / 2
    write(folder / "lna_ac.txt", ["frequency", "v(rf_in)", "v(rf_in)"], np.column_stack([frequency, port, 0 * port]))
    write(folder / "lna_noise.txt", ["frequency", "inoise_spectrum"], np.column_stack([frequency, nf_rows]))


@pytest.mark.parametrize("order", [1, -1])
def test_lna_takes_the_worst_in_band_in_either_order(tmp_path, capsys, order):
    s11 = np.array([-3, -9, -10, -15, -14, -20, -3])[::order]
    density = np.sqrt(4 * 1.380649e-23 * 290 * 50 * (10 ** (np.array([9, 2.0, 3.0, 2.5, 2.2, 2.1, 9]) / 10) - 1))[::order]
    lna_run(tmp_path, s11, density)
    assert post.main(["lna", "--dir", str(tmp_path)]) == 0
    found = figures(capsys)
    assert found["s11_db"] == pytest.approx(-10, abs=1e-6)
    assert found["nf_db"] == pytest.approx(3.0, abs=1e-6)


def test_balun_spot_figures(tmp_path, capsys):
    frequency = np.array([2.4e9, 2.45e9, 2.5e9])
    positive = np.array([1, 1, 1], complex)
    negative = np.array([-1, 10 ** (-0.5 / 20) * np.exp(1j * math.radians(183)), -1])
    write(tmp_path / "balun_ac.txt", ["frequency", "balun_p", "balun_p", "balun_n", "balun_n"],
          np.column_stack([frequency, positive.real, positive.imag, negative.real, negative.imag]))
    assert post.main(["balun", "--dir", str(tmp_path)]) == 0
    found = figures(capsys)
    assert found["gain_imbalance_db"] == pytest.approx(0.5, abs=1e-6)
    assert found["phase_error_deg"] == pytest.approx(3.0, abs=1e-6)


def test_offset_is_signed(tmp_path, capsys):
    time = np.linspace(0, 20e-9, 20001)
    ripple = 0.05 * np.sin(2 * math.pi * 2.45e9 * time)
    write(tmp_path / "offset.txt", ["time", "v(if_p)", "v(if_n)"], np.column_stack([time, 0.7 + ripple, 0.704 + ripple]))
    assert post.main(["offset", "--dir", str(tmp_path), "--periods", "20"]) == 0
    assert figures(capsys)["if_offset_mv"] == pytest.approx(-4.0, abs=1e-3)



def lo_drive_run(folder, lag_deg, ratio=1.0, stop=40e-9):
    """Switch-gate waveforms 180 degrees plus lag_deg apart, the negative one ratio times the
    positive, on a DC level with a second harmonic and a start-up step that dies before 20 ns."""
    time = np.linspace(0, stop, int(round(stop / 5e-12)) + 1)
    omega = 2 * math.pi * 2.45e9
    start_up = 0.2 * np.exp(-time / 2e-9)
    positive = 1.07 + start_up + 0.14 * np.sin(omega * time) + 0.01 * np.cos(2 * omega * time)
    negative = 1.07 - start_up - ratio * 0.14 * np.sin(omega * time - math.radians(lag_deg)) + 0.01 * np.cos(2 * omega * time)
    write(folder / "lo_drive.txt", ["time", "v(mix_lo_p)", "v(mix_lo_n)"], np.column_stack([time, positive, negative]))


@pytest.mark.parametrize("lag_deg", [4.0, -4.0])
def test_lo_drive_phase_error_either_way(tmp_path, capsys, lag_deg):
    lo_drive_run(tmp_path, lag_deg, ratio=0.9)
    assert post.main(["lo_drive", "--dir", str(tmp_path), "--periods", "49", "--settle", "20e-9"]) == 0
    found = figures(capsys)
    assert found["phase_error_deg"] == pytest.approx(4.0, abs=0.01)
    assert found["gain_imbalance_db"] == pytest.approx(-20 * math.log10(0.9), abs=0.01)


def test_lo_drive_outputs_in_phase_are_180_degrees_off(tmp_path, capsys):
    lo_drive_run(tmp_path, 180.0)
    assert post.main(["lo_drive", "--dir", str(tmp_path), "--periods", "49", "--settle", "20e-9"]) == 0
    found = figures(capsys)
    assert found["phase_error_deg"] == pytest.approx(180.0, abs=0.01)
    assert found["lo_amplitude_mv"] == pytest.approx(0.0, abs=0.1)


def test_lo_drive_amplitude_is_differential(tmp_path, capsys):
    lo_drive_run(tmp_path, 0.0)
    assert post.main(["lo_drive", "--dir", str(tmp_path), "--periods", "49", "--settle", "20e-9"]) == 0
    assert figures(capsys)["lo_amplitude_mv"] == pytest.approx(280.0, rel=1e-3)


def test_lo_drive_run_too_short_fails(tmp_path):
    lo_drive_run(tmp_path, 4.0, stop=30e-9)
    assert post.main(["lo_drive", "--dir", str(tmp_path), "--periods", "49", "--settle", "20e-9"]) == 1


def test_lo_drive_missing_or_garbled_run_fails(tmp_path):
    assert post.main(["lo_drive", "--dir", str(tmp_path), "--periods", "49", "--settle", "20e-9"]) == 1
    (tmp_path / "lo_drive.txt").write_text(" time v(mix_lo_p) v(mix_lo_n)\n 0.0 1.07\n 5e-12 1.07 nan\n")
    assert post.main(["lo_drive", "--dir", str(tmp_path), "--periods", "49", "--settle", "20e-9"]) == 1


def test_lo_drive_without_a_switch_gate_fails(tmp_path):
    time = np.linspace(0, 40e-9, 8001)
    write(tmp_path / "lo_drive.txt", ["time", "v(mix_lo_p)"], np.column_stack([time, np.sin(2 * math.pi * 2.45e9 * time)]))
    assert post.main(["lo_drive", "--dir", str(tmp_path), "--periods", "49", "--settle", "20e-9"]) == 1

def test_compression_from_a_stepped_run(tmp_path, capsys):
    levels = [-50, -40, -37, -34, -31, -28]
    time, emf, level, if_p = [], [], [], []
    saturation = 10 ** (-30 / 10)
    for index, dbm in enumerate(levels):
        span = np.linspace(index * 110e-9, (index + 1) * 110e-9, 44001)[:-1]
        amplitude = 2 * math.sqrt(2 * 50 * 10 ** (dbm / 10) * 1e-3)
        gain = 10 ** ((20 - 10 * math.log10(1 + 10 ** (dbm / 10) / saturation)) / 20)
        time.append(span)
        emf.append(amplitude * np.sin(2 * math.pi * 2.46e9 * span))
        level.append(np.full_like(span, amplitude))
        if_p.append(gain * amplitude / 2 * np.cos(2 * math.pi * 10e6 * span))
    time, emf, level, if_p = map(np.concatenate, (time, emf, level, if_p))
    write(tmp_path / "compression.txt", ["time", "v(rf_level)", "v(rf_emf)", "v(if_p)", "v(if_n)"],
          np.column_stack([time, level, emf, if_p, 0 * if_p]))
    assert post.main(["compression", "--dir", str(tmp_path)]) == 0
    known = 10 * math.log10((10 ** 0.1 - 1) * saturation)
    assert figures(capsys)["ip1db_dbm"] == pytest.approx(known, abs=0.3)


def loop_run(folder, frequency, admittance, other=None, nodes=("bias", "middle")):
    """Both injection files of a loop bench for a two-node admittance matrix at each frequency."""
    impedance = np.linalg.inv(admittance)
    for index, node in enumerate(nodes):
        sweep = frequency if other is None or index == 0 else other
        first, second = impedance[:, 0, index], impedance[:, 1, index]
        write(folder / f"loop_{node}.txt", ["frequency", nodes[0], nodes[0], nodes[1], nodes[1]],
              np.column_stack([sweep, first.real, first.imag, second.real, second.imag]))


def one_pole_loop(frequency):
    """Two nodes of 1 kohm, one with 1 nF, coupled by 10 mS each way: a loop gain of 100 and one pole."""
    admittance = np.zeros((len(frequency), 2, 2), complex)
    admittance[:, 0, 0] = 1e-3 + 2j * math.pi * frequency * 1e-9
    admittance[:, 1, 1] = 1e-3
    admittance[:, 0, 1] = -10e-3
    admittance[:, 1, 0] = 10e-3
    return admittance


def test_loop_of_one_pole_has_90_degrees(tmp_path, capsys):
    frequency = np.logspace(3, 10, 281)
    loop_run(tmp_path, frequency, one_pole_loop(frequency))
    assert post.main(["loop", "--dir", str(tmp_path)]) == 0
    found = figures(capsys)
    assert found["phase_margin_deg"] == pytest.approx(90.6, abs=0.1)
    assert found["crossing_mhz"] == pytest.approx(math.sqrt(100 ** 2 - 1) / (2 * math.pi * 1e-6) / 1e6, rel=0.01)
    assert found["low_gain_db"] == pytest.approx(40.0, abs=0.01)


def test_loop_sweeps_must_match(tmp_path):
    frequency = np.logspace(3, 10, 281)
    loop_run(tmp_path, frequency, one_pole_loop(frequency), other=frequency * 1.01)
    assert post.main(["loop", "--dir", str(tmp_path)]) == 1


def test_loop_with_a_missing_injection_fails(tmp_path):
    frequency = np.logspace(3, 10, 281)
    loop_run(tmp_path, frequency, one_pole_loop(frequency))
    (tmp_path / "loop_middle.txt").unlink()
    assert post.main(["loop", "--dir", str(tmp_path)]) == 1


def test_loop_reads_the_nodes_it_is_given(tmp_path, capsys):
    frequency = np.logspace(3, 10, 281)
    loop_run(tmp_path, frequency, one_pole_loop(frequency), nodes=("ib_tail", "tail_gate"))
    assert post.main(["loop", "--dir", str(tmp_path), "--nodes", "ib_tail", "tail_gate"]) == 0
    found = figures(capsys)
    assert found["phase_margin_deg"] == pytest.approx(90.6, abs=0.1)
    assert found["crossing_mhz"] == pytest.approx(math.sqrt(100 ** 2 - 1) / (2 * math.pi * 1e-6) / 1e6, rel=0.01)
    assert found["low_gain_db"] == pytest.approx(40.0, abs=0.01)
    assert post.main(["loop", "--dir", str(tmp_path)]) == 1


def test_loop_of_given_nodes_with_a_missing_injection_fails(tmp_path):
    frequency = np.logspace(3, 10, 281)
    loop_run(tmp_path, frequency, one_pole_loop(frequency), nodes=("ib_tail", "tail_gate"))
    (tmp_path / "loop_tail_gate.txt").unlink()
    assert post.main(["loop", "--dir", str(tmp_path), "--nodes", "ib_tail", "tail_gate"]) == 1


def power_down_run(folder, tau=0.4e-6, slow=None, gates=(0.002, 0.030), off_ua=0.5, stop=12e-6):
    """en rises at 2 us; each block settles as 1 - exp(-t/tau) (block_slow with its own time constant)."""
    time = np.linspace(0, stop, 24001)
    after = np.clip(time - 2e-6, 0, None)
    rise = np.where(time > 2e-6, 1 - np.exp(-after / tau), 0.0)
    supply = -(off_ua * 1e-6 + 12e-3 * rise)
    common = 0.93 * rise
    blocks = [4e-3 * rise, 0.36 * rise]
    names = ["time", "i(vvdd)", "v(if_p)", "v(if_n)", "block_lna", "block_lo_balun_loads", "rail_vdd_if", "reference_headroom", "i(vreference_meter)"]
    if slow is not None:
        blocks.append(2e-3 * np.where(time > 2e-6, 1 - np.exp(-after / slow), 0.0))
        names.append("block_slow")
    names += [f"gate_{index}" for index in range(len(gates))]
    columns = [time, supply, common, common, blocks[0], blocks[1], 4e-3 * rise, 0.2 * rise, 1e-4 * rise, *blocks[2:]]
    columns += [value * np.where(time > 2e-6, 0.0, 1.0) for value in gates]
    write(folder / "power_down.txt", names, np.column_stack(columns))


def test_power_down_figures(tmp_path, capsys):
    power_down_run(tmp_path)
    assert post.main(["power_down", "--dir", str(tmp_path), "--edge", "2e-6"]) == 0
    found = figures(capsys)
    assert found["off_current_ua"] == pytest.approx(0.5, rel=1e-6)
    assert found["off_gate_worst_mv"] == pytest.approx(30.0, rel=1e-3)
    # the IF common mode is the last in: 10 mV of 0.93 V is 4.5 time constants
    assert found["wake_up_us"] == pytest.approx(0.4 * math.log(0.93 / 0.010), rel=2e-3)
    assert found["on_current_ma"] == pytest.approx(12.0, rel=1e-4)
    assert found["vdd_if_drop_mv"] == pytest.approx(4.0, rel=1e-4)
    assert found["reference_headroom_mv"] == pytest.approx(200.0, rel=1e-4)
    assert found["reference_ua"] == pytest.approx(100.0, rel=1e-4)


@pytest.mark.parametrize("gates", [(0.002, 0.030), (0.030, 0.002)])
def test_power_down_takes_the_worst_gate_in_either_order(tmp_path, capsys, gates):
    power_down_run(tmp_path, gates=gates)
    assert post.main(["power_down", "--dir", str(tmp_path)]) == 0
    assert figures(capsys)["off_gate_worst_mv"] == pytest.approx(30.0, rel=1e-3)


def test_power_down_waits_for_the_slowest_block(tmp_path, capsys):
    power_down_run(tmp_path, slow=1.2e-6)
    assert post.main(["power_down", "--dir", str(tmp_path)]) == 0
    assert figures(capsys)["wake_up_us"] == pytest.approx(1.2 * math.log(20), rel=5e-3)


def test_power_down_unsettled_at_the_end_fails(tmp_path):
    power_down_run(tmp_path, slow=6e-6)
    assert post.main(["power_down", "--dir", str(tmp_path)]) == 1


def test_power_down_without_gates_fails(tmp_path):
    power_down_run(tmp_path, gates=())
    assert post.main(["power_down", "--dir", str(tmp_path)]) == 1


def iq_chain_run(folder, lead_deg, gain_i_db=20.0, gain_q_db=20.0, q_first=False):
    """An I/Q chain run whose Q IF leads the I IF by lead_deg, at 20 mA from 1.2 V."""
    time = np.linspace(0, 130e-9, 130001)
    emf = 2e-3 * np.sin(2 * math.pi * 2.46e9 * time)
    columns = {"time": time, "v(rf_emf)": emf, "i(vvdd)": -20e-3 * np.ones_like(time), "v(vdd)": 1.2 * np.ones_like(time)}
    channels = {"q": (gain_q_db, math.radians(lead_deg), 0.20, -math.pi / 2), "i": (gain_i_db, 0.0, 0.15, 0.0)}
    for channel in (("q", "i") if q_first else ("i", "q")):
        gain_db, phase, lo, lo_phase = channels[channel]
        half = 1e-3 * 10 ** (gain_db / 20) / 2 * np.sin(2 * math.pi * 10e6 * time + phase)
        columns[f"v(if_{channel}_p)"] = 0.7 + half
        columns[f"v(if_{channel}_n)"] = 0.7 - half
        swing = lo / 2 * np.sin(2 * math.pi * 2.45e9 * time + lo_phase)
        columns[f"v(xdut.xcore.mix_{channel}_lo_p)"] = 1.0 + swing
        columns[f"v(xdut.xcore.mix_{channel}_lo_n)"] = 1.0 - swing
        columns[f"v(xdut.xcore.mix_{channel}_rf_p)"] = 0.8 + 2.5e-3 * np.sin(2 * math.pi * 2.46e9 * time)
        columns[f"v(xdut.xcore.mix_{channel}_rf_n)"] = 0.8 - 2.5e-3 * np.sin(2 * math.pi * 2.46e9 * time)
    write(folder / "iq_chain.txt", list(columns), np.column_stack(list(columns.values())))


def test_iq_chain_in_quadrature(tmp_path, capsys):
    iq_chain_run(tmp_path, 90.0, gain_i_db=20.0, gain_q_db=19.6)
    assert post.main(["iq_chain", "--dir", str(tmp_path), "--settle", "20e-9"]) == 0
    found = figures(capsys)
    assert found["gain_i_db"] == pytest.approx(20.0, abs=0.01)
    assert found["gain_q_db"] == pytest.approx(19.6, abs=0.01)
    assert found["gain_imbalance_db"] == pytest.approx(0.4, abs=0.01)
    assert found["gain_lower_db"] == pytest.approx(19.6, abs=0.01)
    assert found["quadrature_error_deg"] == pytest.approx(0.0, abs=0.05)
    assert found["supply_mw"] == pytest.approx(24.0, rel=1e-6)
    assert found["lo_i_amplitude_mv"] == pytest.approx(150.0, rel=1e-3)
    assert found["lo_q_amplitude_mv"] == pytest.approx(200.0, rel=1e-3)
    assert found["mixer_gain_i_db"] == pytest.approx(20.0 - 20 * math.log10(5), abs=0.01)


@pytest.mark.parametrize("q_first", [False, True])
@pytest.mark.parametrize(("lead_deg", "error_deg"), [(95.0, 5.0), (85.0, -5.0), (-85.0, -175.0)])
def test_iq_chain_quadrature_error_is_signed(tmp_path, capsys, q_first, lead_deg, error_deg):
    iq_chain_run(tmp_path, lead_deg, gain_i_db=19.6, gain_q_db=20.0, q_first=q_first)
    assert post.main(["iq_chain", "--dir", str(tmp_path), "--settle", "20e-9"]) == 0
    found = figures(capsys)
    assert found["quadrature_error_deg"] == pytest.approx(error_deg, abs=0.05)
    assert found["quadrature_error_magnitude_deg"] == pytest.approx(abs(error_deg), abs=0.05)
    assert found["gain_imbalance_db"] == pytest.approx(0.4, abs=0.01)
    assert found["gain_lower_db"] == pytest.approx(19.6, abs=0.01)


def test_iq_chain_missing_run_fails(tmp_path):
    assert post.main(["iq_chain", "--dir", str(tmp_path), "--settle", "20e-9"]) == 1
