import math
from pathlib import Path

import numpy as np
import pytest

from nemix import model
from nemix.measure import MeasureError

CASES = Path(__file__).parent / "cases"


def test_hard_commutation_gives_four_over_pi():
    assert model.commutation_fundamental(1.0, 1e-4) == pytest.approx(4 / math.pi, rel=1e-3)


def test_soft_commutation_is_linear():
    # tanh(x) ~ x for a small LO: the fundamental is amplitude / vlo_k
    assert model.commutation_fundamental(0.01, 1.0) == pytest.approx(0.01, rel=1e-3)


@pytest.mark.parametrize("vlo_k", [0.05, 0.2, 0.6])
def test_lo_scale_recovers_the_tanh_scale(vlo_k):
    ratio = model.commutation_fundamental(0.316, vlo_k) / model.commutation_fundamental(0.158, vlo_k)
    assert model.lo_scale(ratio, 0.316, 0.5) == pytest.approx(vlo_k, rel=1e-3)


@pytest.mark.parametrize("ratio", [0.9, 2.5])
def test_lo_scale_refuses_a_ratio_no_tanh_gives(ratio):
    with pytest.raises(MeasureError):
        model.lo_scale(ratio, 0.316, 0.5)


def test_transconductance_known_answer():
    a1, a3, c1, z = 10e-3, -0.1, 1.2, complex(300, -20)
    scale = c1 * abs(z) / 2
    levels = [(amplitude, scale * (a1 + 0.75 * a3 * amplitude ** 2)) for amplitude in (0.01, 0.08)]
    found = model.transconductance(levels, c1, z)
    assert found == pytest.approx((a1, a3), rel=1e-9)
    # the same levels in the other order give the same answer
    assert model.transconductance(levels[::-1], c1, z) == pytest.approx((a1, a3), rel=1e-9)


def test_transconductance_needs_two_levels():
    with pytest.raises(MeasureError):
        model.transconductance([(0.01, 1.0), (0.01, 1.0)], 1.0, 300)


def test_side_impedance_is_the_parallel_of_both_loads():
    z = model.side_impedance(450.0, 0.0, frequency=1.0)
    assert abs(z) == pytest.approx(1 / (1 / 450 + 1 / 10e3), rel=1e-6)


def test_echoed_reads_named_values():
    log = "noise here\nfront zin_re 44.9\nfront gates 2.5\nother zin_re 1\n"
    assert model.echoed(log, "front", ["zin_re", "gates"]) == {"zin_re": 44.9, "gates": 2.5}


def test_echoed_fails_on_a_missing_value():
    with pytest.raises(MeasureError):
        model.echoed("front zin_re 44.9\n", "front", ["zin_re", "gates"])


def test_echoed_fails_on_a_garbled_value():
    with pytest.raises(MeasureError):
        model.echoed("front zin_re nope\n", "front", ["zin_re"])


def test_output_parameters_take_the_next_stage_off():
    rout, cout = 400.0, 0.1e-12
    values = {}
    for key, frequency in (("if", model.F_IF), ("hi", 20 * model.F_IF)):
        side = model.side_impedance(rout, cout, frequency)
        values[f"z_re_{key}"], values[f"z_im_{key}"] = 2 * side.real, 2 * side.imag
    log = "\n".join(f"output {name} {value!r}" for name, value in values.items())
    log += "\noutput onoise_low 2e-8\noutput onoise_high 1e-8\noutput f_low 1e5\noutput f_high 1e7\noutput switch_ac 1.5\n"
    found = model.output_parameters(log)
    assert found["rout"] == pytest.approx(rout, rel=1e-6)
    assert found["cout"] == pytest.approx(cout, rel=1e-3)
    assert found["onoise_low"] == pytest.approx(4e-16)


def test_front_parameters_refer_the_gain_to_the_port():
    log = "front zin_re 50\nfront zin_im 0\nfront lna_out 2\nfront gates 3\nfront inoise 1e-9\n"
    found = model.front_parameters(log)
    # half the EMF reaches a matched port, so the LNA's gain from its port is twice that from the EMF
    assert found["a_lna"] == pytest.approx(4.0)
    assert found["a_balun"] == pytest.approx(1.5)
    assert found["inoise_front"] == pytest.approx(1e-18)


def test_noise_figure_of_a_noiseless_model_is_refused():
    with pytest.raises(MeasureError):
        model.dsb_noise_figure_db(0.0)


def test_noise_figure_known_answer():
    # input noise equal to the 290 K source's own gives 3 dB
    source = math.sqrt(4 * 1.380649e-23 * 290 * 50)
    assert model.dsb_noise_figure_db(source) == pytest.approx(10 * math.log10(2), abs=1e-3)


def test_pwl_holds_each_value_for_one_step():
    text = model.pwl([1.0, 2.0], 1e-7)
    numbers = [float(word) for word in text[4:-1].split()]
    times, values = numbers[0::2], numbers[1::2]
    assert values == [1.0, 1.0, 2.0, 2.0]
    assert np.all(np.diff(times) > 0) and times[-1] == pytest.approx(2e-7)


def test_offset_and_step_second_order_term_from_the_dc():
    rout, a2, ios = 400.0, 0.05, 2e-6
    r_dc = rout * 10e3 / (rout + 10e3)
    small, large = 0.01, 0.08
    offsets = [(a2 * amplitude ** 2 / 2 + ios) * r_dc for amplitude in (small, large, small)]
    front = {"rin": 50.0, "a_lna": 4.0, "a_balun": 1.0, "inoise_front": 1e-18, "front_gain": 2.0, "divider": 0.5}
    mixer = {"levels": [(small, 2.0), (large, 1.9), (small, 1.4)], "offsets": offsets,
             "if_common": 0.95, "lo_amplitude": 0.3}
    output = {"rout": rout, "cout": 0.0, "onoise_low": 2e-16, "onoise_high": 1e-16, "f_low": 1e5, "f_high": 1e7}
    found = model.parameters(front, mixer, output, a2)
    assert found["a2"] == a2
    assert found["ios"] == pytest.approx(ios, rel=1e-6)
    assert found["vcm"] == pytest.approx(0.95 * (1 + rout / 10e3))
    assert model.step_second_order(mixer, output) == pytest.approx(a2, rel=1e-6)


def write_beat(folder, a2, z_beat, phases=(0.4, -1.1)):
    start, stop = model.BEAT_SETTLE, model.BEAT_SETTLE + model.BEAT_WINDOW
    time = np.linspace(0, stop, 400001)
    low, high = (model.F_LO + offset for offset in model.BEAT_OFFSETS_HZ)
    gate_low, gate_high = 0.03 * np.exp(1j * phases[0]), 0.02 * np.exp(1j * phases[1])
    gates = (gate_low * np.exp(2j * np.pi * low * time) + gate_high * np.exp(2j * np.pi * high * time)).real
    beat = a2 * gate_high * np.conj(gate_low) * z_beat
    output = (beat * np.exp(2j * np.pi * (high - low) * time)).real + 0.01 * np.sin(2 * np.pi * 50e6 * time)
    rows = ["time v(if_p) v(if_n) v(xcore.mix_rf_p) v(xcore.mix_rf_n)"]
    rows += [f"{t:.12e} {0.9 + o / 2:.12e} {0.9 - o / 2:.12e} {0.8 + g / 2:.12e} {0.8 - g / 2:.12e}"
             for t, o, g in zip(time, output, gates)]
    (folder / "beat.txt").write_text("\n".join(rows) + "\n")


@pytest.mark.parametrize("a2", [-0.24e-3, 0.5e-3])
def test_second_order_term_from_the_beat(tmp_path, a2):
    z_beat = complex(380, -25)
    write_beat(tmp_path, a2, z_beat)
    assert model.second_order_term(tmp_path, z_beat) == pytest.approx(a2, rel=1e-3)


def test_second_order_term_needs_the_beat_run(tmp_path):
    with pytest.raises(MeasureError):
        model.second_order_term(tmp_path, complex(380, 0))


def write_switch(folder, gain, drift=2e-3):
    on, off, stop = model.probe_times()
    time = np.linspace(0, stop, 60001)
    step = np.where((time > on) & (time <= off), model.PROBE_STEP, 0.0)
    output = gain * step + drift * time / stop + 1e-3 * np.sin(2 * np.pi * 2 * model.F_LO * time)
    rows = ["time v(if_p) v(if_n)"] + [f"{t:.12e} {0.9 + o / 2:.12e} {0.9 - o / 2:.12e}" for t, o in zip(time, output)]
    (folder / "switch.txt").write_text("\n".join(rows) + "\n")


@pytest.mark.parametrize("gain", [-0.9, 1.7])
def test_switch_gain_takes_out_a_drift(tmp_path, gain):
    write_switch(tmp_path, gain)
    assert model.switch_gain(tmp_path) == pytest.approx(gain, rel=1e-3)


def test_switch_gain_needs_its_run(tmp_path):
    with pytest.raises(MeasureError):
        model.switch_gain(tmp_path)


def test_weighted_noise_known_answer():
    parts = {"switches": 4.0, "feeds": 1.0, "rf_pair": 0.1, "bleed": 0.1}
    single = {"rf_pair": 0.5, "bleed": 0.25}
    # 10 - 5 - 0.2 + 0.25 * 5 + 4 * 0.5 * 0.75
    assert model.weighted_noise(10.0, parts, single, 0.5) == pytest.approx(7.55)
    # a quad held at balance keeps the still-LO noise but for the cancelled drain parts
    assert model.weighted_noise(10.0, parts, single, 1.0) == pytest.approx(9.8)


@pytest.mark.parametrize("ratio", [0.0, -0.3, 1.3])
def test_weighted_noise_refuses_a_ratio_outside_its_range(ratio):
    parts = {"switches": 4.0, "feeds": 1.0, "rf_pair": 0.1, "bleed": 0.1}
    with pytest.raises(MeasureError):
        model.weighted_noise(10.0, parts, {"rf_pair": 0.5, "bleed": 0.25}, ratio)


@pytest.mark.parametrize("case, switch", [("core_flat.sp", "onoise_n.xcore.x2.nsg13_lv_nmos"),
                                          ("core_hier.sp", "onoise_n.xcore.xmixer.xs1.nsg13_lv_nmos")])
def test_noise_groups_of_both_netlists(case, switch):
    groups = model.noise_groups(model.core_parts((CASES / case).read_text()))
    assert switch in groups["switches"]
    assert len(groups["switches"]) == (5 if case == "core_flat.sp" else 4)
    assert len(groups["rf_pair"]) == 2 and len(groups["bleed"]) == 2
    assert all(name.endswith(".nr1") for name in groups["feeds"])


def test_noise_groups_fail_without_a_bleed_source():
    text = (CASES / "core_flat.sp").read_text().replace("ib_bleed vdd vdd sg13_lv_pmos", "vdd vdd vdd sg13_lv_pmos")
    with pytest.raises(MeasureError):
        model.noise_groups(model.core_parts(text))


def test_probe_on_the_flat_netlist_takes_both_fingers_of_one_switch():
    text = (CASES / "core_flat.sp").read_text()
    probed, source = model.probed_netlist(text, model.core_parts(text))
    lines = probed.splitlines()
    assert source == "v.xcore.vswitch_probe"
    assert any(line.startswith("vswitch_probe mix_lo_p_probe mix_lo_p ") for line in lines)
    assert "X2 if_p mix_lo_p_probe xmixer_drain_p" in probed and "X3 xmixer_drain_p mix_lo_p_probe if_p" in probed
    # the other switch on the same LO net stays on it
    assert "X5 if_n mix_lo_p xmixer_drain_n" in probed


def test_probe_on_the_hierarchical_netlist():
    text = (CASES / "core_hier.sp").read_text()
    probed, source = model.probed_netlist(text, model.core_parts(text))
    assert source == "v.xcore.xmixer.vswitch_probe"
    assert "xs1 if_p lo_p_probe drain_p vss sg13_lv_nmos w=64u l=0.13u ng=16" in probed
    assert "xs3 if_n lo_p drain_n" in probed


def test_probe_fails_without_the_switch():
    text = (CASES / "core_flat.sp").read_text().replace("mix_lo_p xmixer_drain_p", "mix_lo_n xmixer_drain_p")
    text = text.replace("X3 xmixer_drain_p mix_lo_p", "X3 xmixer_drain_p mix_lo_n")
    with pytest.raises(MeasureError):
        model.probed_netlist(text, model.core_parts(text))


def write_two_tone(folder, wanted, product):
    time = np.linspace(0, model.IIP2_SETTLE + model.TWO_TONE_WINDOW, 200001)
    low, high = model.TWO_TONES_HZ
    output = wanted * np.cos(2 * np.pi * low * time) + product * np.cos(2 * np.pi * (high - low) * time)
    rows = ["time v(model_if_p) v(model_if_n)"] + [f"{t:.12e} {v / 2:.12e} {-v / 2:.12e}" for t, v in zip(time, output)]
    (folder / "two_tone.txt").write_text("\n".join(rows) + "\n")


def test_iip2_known_answer(tmp_path):
    # the product 40 dB under the tone puts the intercept 40 dB above the input level
    write_two_tone(tmp_path, 1e-2, 1e-4)
    assert model.iip2_dbm(tmp_path) == pytest.approx(model.TWO_TONE_DBM + 40, abs=0.01)


def test_iip2_without_a_product_fails(tmp_path):
    write_two_tone(tmp_path, 1e-2, 0.0)
    with pytest.raises(MeasureError):
        model.iip2_dbm(tmp_path)


DECK = """nemix test deck
vvdd vdd 0 1.2
rtop vdd mid 1k
rbottom mid 0 1k
.tran 1n 10n
.save v(mid)
.control
run
.endc
.end
"""


def test_operating_point_deck_writes_every_node():
    text = model.operating_point_deck(DECK, "front_op.raw")
    assert "rbottom mid 0 1k\n.tran 1n 10n\n.control\n" in text
    assert ".save" not in text
    assert text.endswith("op\nset filetype=ascii\nwrite front_op.raw\n.endc\n.end\n")


def test_nodesets_go_before_the_control_block():
    text = model.with_nodesets(DECK, [("mid", 0.6), ("xdut.xcore.balun_p", 0.85)])
    assert ".save v(mid)\n.nodeset v(mid)=0.6\n.nodeset v(xdut.xcore.balun_p)=0.85\n.control\n" in text


@pytest.mark.parametrize("deck, nodes", [(DECK.replace(".control", "* no control"), [("mid", 0.6)]), (DECK, [])])
def test_nodesets_need_a_control_block_and_nodes(deck, nodes):
    with pytest.raises(MeasureError):
        model.with_nodesets(deck, nodes)


def test_fallback_is_told_from_the_log():
    assert model.fell_back("Note: Starting source stepping\nNote: Transient op started\n")
    assert not model.fell_back("Note: Starting source stepping\nNote: Source stepping completed\n")
