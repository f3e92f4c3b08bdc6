RF pair drain node
==================

The architecture keeps each RF pair drain node of the mixer under 60 fF on the extracted core, so
that its pole lies above 4 f_LO (9.8 GHz). The node joins the drains of one RF pair side, the
sources of two switches and the drain of one bleed source. We read it two ways:

- the extracted wiring capacitance on the node, from ``signoff extract signoff/core.toml`` (Magic,
  capacitance only, every coupling summed as if to ground);
- the pole of the node, from ``signoff sim signoff/nemix.toml drain_node --corner CORNER`` on the
  extracted core. The bench takes the drain voltage over the pair's gate voltage with the LO still,
  and the pole is where that ratio has fallen 3 dB.

Analysis
--------

The devices alone hold far more than 60 fF. On the schematic core at tt the same ratio falls 3 dB
at 12.2 GHz, and its low-frequency value (2.41 dB) with the pair's gm of 11.2 mS gives a node
conductance of 8.5 mS. The devices therefore load the node with about 111 fF, mostly the
gate-source capacitance and overlap of the switches, with the pair's drain junctions and
gate-drain overlap and the bleed source's drain junction. These figures come from a development
run of the bench's measurement on the schematic netlist (its node names differ), not kept.

The devices are sized by their own rows. The switches run at gm/ID 14 for a low VDSAT on the LO
crest (stack_headroom), the pair at gm/ID 11 at 1 mA a side (conversion gain and noise), and the
bleed sources at gm/ID 6 (their noise). The 60 fF budget for the whole node is out of reach with
these devices, whatever the layout does. What the layout controls is the wiring, and with it
how far the pole falls below the schematic's 12.2 GHz.

Magic also finds about 24 fF per node inside the device units themselves, before any channel
wiring: 4.0 fF in each of the two pair units, 2.5 fF in each of the four switch units and 3.2 fF
in each of the two bleed units. Most of it is the drain strips beside the source strips and the
straps over them. These figures come from a development extraction of single units with no
channel, not kept.

Attempts
--------

Each attempt changes only ``layout/core.py``. DRC and LVS pass after each (``signoff run
signoff/core.toml``), and ``make rules`` finds no violation.

.. list-table::
   :header-rows: 1

   * - layout
     - wiring, drain_p and drain_n (fF)
     - pole at tt (GHz)
   * - before: drain tracks near the top of the channel, beside the vdd track
     - 58.6 and 55.3
     - 8.67
   * - 1: the two drain nets take the lowest tracks, so the six row A risers of each are short
     - 48.3 and 47.8
     - 9.07
   * - 2: 2 um of clear space above each drain track
     - 47.0 and 45.8
     - 9.26
   * - 3: drain tracks 0.3 um wide instead of 0.5 um
     - 46.5 and 45.2
     - 9.41
   * - 4: the bleed units, whose drain risers cross the whole channel, keep one source riser and
       move the gate riser past their last strip
     - 43.8 and 42.3
     - 9.48

Attempts 1 to 3 were run with the mixer's LO divider at 0.845 and b = 0.53, attempt 4 with the
divider at 0.815. The pole figures before attempt 4 come from a development copy of the bench, not
kept.

Result
------

The design then moved to an LO divider of 0.83 and b = 0.55 (record "Crossing at ff, 1.08 V,
85 C"). The bleed sources grew 3 %, and the switches carry 4 % less current, so their conductance
on the node falls. With attempt 4's layout the wiring is 44.0 and 42.5 fF, and the pole is at
9.15 GHz at tt, 9.35 GHz at ss_hot, 9.79 GHz at ss_cold, 9.26 GHz at ff_cold and 9.05 GHz at
ff_hot. The node costs 0.28 to 0.32 dB at f_LO, against 0.26 dB for a pole at exactly 4 f_LO.
The whole node, devices and wiring, holds about 150 fF against the 60 fF budget. That budget is out
of reach with devices sized for the headroom, gain and noise rows, and it stays on the pending
list with these figures. The remaining wiring is about 24 fF inside the units and about 19 fF of
channel.

After the switch and load change
--------------------------------

The switches doubled to 64 um and the RF pair grew to twelve fingers (record "Commutation plan").
Both sit on the node, so the wiring grew to 57.7 and 55.6 fF and the devices' own share grew
too. ``signoff sim signoff/nemix.toml drain_node`` (2026-12-24, extracted core) puts the pole at
7.53 GHz at tt, 7.61 GHz at ss_hot, 8.04 GHz at ss_cold, 7.59 GHz at ff_cold and 7.37 GHz at
ff_hot, 0.37 to 0.44 dB at f_LO. The change costs about 0.12 dB here and gains 2.6 dB of
conversion gain at ss_hot through sharper switching and the larger loads, so it was kept.
