import pytest

from nemix import stack
from nemix.measure import MeasureError

TOP = """
.subckt nemix vdd vss iref rf_in lo_in if_p if_n
xbias vdd vss iref ib_mix ib_bleed bias
xcore vdd vss if_p if_n ib_mix ib_bleed nemix_core
.ends nemix
.subckt bias vdd vss iref ib_mix ib_bleed
xmref iref iref vss vss sg13_lv_nmos w=10u l=0.5u ng=1
.ends bias
"""

EXTRACTED = """
.subckt nemix_core vdd vss if_p if_n ib_mix ib_bleed
X0 vss xmixer_tail_gate xmixer_tail vss sg13_lv_nmos ad=1p w=10u l=0.25u
X1 xmixer_tail xmixer_tail_gate vss vss sg13_lv_nmos ad=1p w=10u l=0.25u
X2 xmixer_drain_p ib_bleed vdd vdd sg13_lv_pmos w=6u l=0.25u
X3 vss vss vss vss sg13_lv_nmos w=2u l=0.13u
R0 if_p vdd 450
.ends nemix_core
"""

SCHEMATIC = """
.subckt nemix_core vdd vss if_p if_n ib_mix ib_bleed
xmixer vdd vss if_p if_n ib_mix ib_bleed mixer
.ends nemix_core
.subckt mixer vdd vss if_p if_n ib_tail ib_bleed
xmt tail tail_gate vss vss sg13_lv_nmos w=600u l=0.25u ng=60
xmbp drain_p ib_bleed vdd vdd sg13_lv_pmos w=46u
+ l=0.25u ng=10
.ends mixer
"""


def devices(core):
    return stack.mos_devices(stack.read_subcircuits([TOP, core]))


def test_extracted_fingers_keep_their_nets():
    found = {path: nets for path, *nets in devices(EXTRACTED)}
    assert found["xbias.xmref"] == ["sg13_lv_nmos", "iref", "iref", "vss"]
    assert found["xcore.x0"] == ["sg13_lv_nmos", "vss", "xcore.xmixer_tail_gate", "xcore.xmixer_tail"]
    assert found["xcore.x2"] == ["sg13_lv_pmos", "xcore.xmixer_drain_p", "ib_bleed", "vdd"]
    assert len(found) == 5


def test_schematic_nets_match_the_extracted_names():
    found = {path: nets for path, *nets in devices(SCHEMATIC)}
    assert found["xcore.xmixer.xmt"] == ["sg13_lv_nmos", "xcore.xmixer_tail", "xcore.xmixer_tail_gate", "vss"]
    assert found["xcore.xmixer.xmbp"] == ["sg13_lv_pmos", "xcore.xmixer_drain_p", "ib_bleed", "vdd"]


def test_tail_and_bleed_currents_by_nets():
    found = devices(EXTRACTED)
    at_op = {index: (0.3, 0.1, current) for index, current in enumerate([1e-4, -1.1e-3, 0.9e-3, 0.0, 0.5e-3])}
    index = {path: position for position, (path, *_) in enumerate(found)}
    at_op[index["xcore.x0"]] = (-0.2, -0.1, -1e-3)
    at_op[index["xcore.x1"]] = (0.2, 0.1, 1e-3)
    at_op[index["xcore.x2"]] = (-0.5, -0.2, -0.5e-3)
    tail, bleed = stack.currents(found, at_op)
    assert tail == pytest.approx(2e-3)
    assert bleed == pytest.approx(0.5e-3)


def test_missing_tail_fails():
    found = devices(EXTRACTED)
    at_op = {index: (0.3, 0.1, 0.0) for index in range(len(found))}
    with pytest.raises(MeasureError):
        stack.currents(found, at_op)


@pytest.mark.parametrize("order", [(0.080, 0.030), (0.030, 0.080)])
def test_least_margin_in_either_order(order):
    found = devices(EXTRACTED)
    index = {path: position for position, (path, *_) in enumerate(found)}
    at_op = {position: (0.5, 0.1, 1e-4) for position in range(len(found))}
    at_op[index["xcore.x3"]] = (0.0, 0.0, 0.0)
    least = {index["xcore.x0"]: order[0], index["xcore.x1"]: order[1]}
    ranked = stack.margins(found, at_op, least)
    assert ranked[0][0] == pytest.approx(0.030)
    assert all("vss vss" not in label for _, label, _ in ranked)


def test_log_without_every_device_fails():
    found = devices(EXTRACTED)
    text = "\n".join(f"op {index} 0.3 0.1 1e-4" for index in range(len(found) - 1))
    with pytest.raises(MeasureError):
        stack.parse_log(text, found, window=False)


def test_garbled_log_line_fails():
    found = devices(EXTRACTED)
    text = "\n".join(f"op {index} 0.3 nope 1e-4" for index in range(len(found)))
    with pytest.raises(MeasureError):
        stack.parse_log(text, found, window=False)


def test_window_margins_are_read():
    found = devices(EXTRACTED)
    lines = [f"op {index} 0.3 0.1 1e-4" for index in range(len(found))]
    lines += [f"least{index}             =  {0.01 * index:.6e} at=  5.0e-08"
              for index in range(len(found))]
    at_op, least = stack.parse_log("\n".join(lines), found, window=True)
    assert len(at_op) == len(found) and least[2] == pytest.approx(0.02)


def test_window_margin_missing_for_a_device_fails():
    found = devices(EXTRACTED)
    lines = [f"op {index} 0.3 0.1 1e-4" for index in range(len(found))]
    lines += [f"least{index} = 1.0e-02" for index in range(len(found) - 1)]
    with pytest.raises(MeasureError):
        stack.parse_log("\n".join(lines), found, window=True)


def test_startup_tail_copy_keeps_the_size_of_the_mixer_tail():
    """The startup bench reads the mixer tail current from a copy of xmt on the tail's voltages."""
    def size(path, name):
        for line in path.read_text().splitlines():
            words = line.split("$")[0].split()
            if words and words[0] == name:
                return words[5:]
        pytest.fail(f"no {name} in {path}")

    assert size(stack.ROOT / "benches" / "startup.sp", "xmt_copy") == size(stack.ROOT / "cells" / "mixer.sp", "xmt")


LO_BALUN = """
.subckt nemix vdd vss lo_in lo_p lo_n ib_lob
xlob vdd vss lo_in lo_p lo_n ib_lob vdd lo_balun
.ends nemix
.subckt lo_balun vdd vss in outp outn ibias vdd_sw
X0 outn gatep tail vss sg13_lv_nmos w=4.6u l=0.13u
X1 tail gatep outn vss sg13_lv_nmos w=4.6u l=0.13u
X2 tail ibias vss vss sg13_lv_nmos w=8u l=0.5u
.ends lo_balun
"""


def test_extracted_lo_balun_fingers_group_by_nets():
    found = stack.mos_devices(stack.read_subcircuits([LO_BALUN]))
    at_op = {index: (0.5, 0.1, 1e-3) for index in range(len(found))}
    ranked = stack.margins(found, at_op, {0: 0.2, 1: 0.1, 2: 0.3})
    assert [(worst, count) for worst, _, count in ranked] == [(0.1, 2), (0.3, 1)]
    assert ranked[0][1] == "lo_balun nmos d/s lo_n xlob.tail, g xlob.gatep"


def test_node_voltages_from_an_ascii_raw_file(tmp_path):
    raw = tmp_path / "op.raw"
    raw.write_text("Title: t\nPlotname: Operating Point\nNo. Variables: 4\nNo. Points: 1\nVariables:\n"
                   "\t0\tv(vdd)\tvoltage\n\t1\tv(xdut.xbias.iref_mid)\tvoltage\n"
                   "\t2\tv(n.xdut.xm1.nsg13_lv_nmos#gp)\tvoltage\n\t3\ti(vvdd)\tcurrent\n"
                   "Values:\n 0\t1.2\n\t0.35\n\t0.3\n\t-0.013\n")
    assert stack.node_voltages(raw) == [("vdd", 1.2), ("xdut.xbias.iref_mid", 0.35)]


def test_node_voltages_of_a_short_file_fail(tmp_path):
    raw = tmp_path / "op.raw"
    raw.write_text("Variables:\n\t0\tv(vdd)\tvoltage\n\t1\tv(a)\tvoltage\nValues:\n 0\t1.2\n")
    with pytest.raises(stack.MeasureError):
        stack.node_voltages(raw)
