Power-down plan
===============

This is the plan for power-down as it went to review, with the reader's corrections (cases D1 to
D4 of the design review) folded in. Its figures come from development runs of a first cut on the
schematic chain, unless they name a signoff bench.

Port and logic
--------------

en is the last port of nemix, a 1.2 V CMOS input that is high to run. One inverter in the bias
cell makes en_b. It drives about 1 pF of switch gates, most of it xsw_if, in a few ns.

Rails
-----

Two PMOS switches in the bias cell, in triode when on, feed the rails that must open.

.. list-table::
   :header-rows: 1

   * - Rail
     - Switch
     - Carries with en high
     - Drop with en high
   * - vdd_sw
     - 80 um, gate en_b
     - the LO balun's gate level (16 to 57 uA), the mixer's LO gate divider (7.5 to 12 uA), the
       bank's start resistor (about 2 uA) and the RF balun's gate feeds (no DC)
     - 0.6 to 1.0 mV
   * - vdd_if
     - 640 um, gate en_b
     - both mixer loads with the 10 kohm IF loads, about 0.55 mA each
     - 2.4 to 4.9 mV, common mode only

With vdd_sw alone, as in the first cut, the mixer's outputs sat at vdd with en low and fed the
bench's IF loads, 229 uA at tt, so the mixer's loads got a rail of their own.

Off state
---------

With en low every node that sets a current is held at the rail that turns its devices off.

- In the bank, nmirror_gate, ncascode_gate and iref go to vss, and pmirror_gate and pcascode_gate
  to vdd. The iref pull is 10 um, so a reference left on sinks into it at a few mV.
- The output lines that carry a block's mirror diode (ib_lna, ib_rfb, ib_lob, ib_mix, ib_gate)
  go to vss, and ib_bleed to vdd. An off mirror still leaks into a diode, and a diode at a few nA
  stands a few hundred mV up.
- vdd_sw is pulled to vss against its switch's leakage.
- The l = 0.5 um NMOS copies leak about 7 uA/mm as an off stack at ff_hot. Where an off copy's
  drain would sit at vdd (the bleed line, the PMOS reference's feed and the PMOS cascode level)
  an NMOS switch in series opens the path. Their sources sit 0.36 to 0.39 V up at ss, so they are
  wide: 160 um on the bleed line and 60 um on the other two (9 to 24 mV at ss_hot).
- Downstream, every gate hangs from one of these through its own resistor: the LNA's bias node
  from its 285 kohm, the RF balun's gates from vdd_sw, the mixer's RF and LO gates from ib_gate
  and vdd_sw, the LO balun's gate level from vdd_sw.

The cut that went to review drew 0.1 uA at tt and 6.2 uA at ff_hot with en low. The largest parts
at ff_hot were xsw_if (2.05 uA), the LNA's M1 under its M2, whose gate is at vdd (1.0 uA), the LO balun's
tail (0.9 uA) and the LNA's PMOS feed (0.6 uA).

Wake-up
-------

en rises with a 100 ps edge, and the bench's reference follows it.

1. en_b falls in a few ns, the rails close and the pulls and series switches change state.
2. The reference charges iref's 29 pF. The NMOS reference settles, then the PMOS side, which is
   fed from it. The baluns' and the mixer's currents come within 5 % by 1.5 us at ss_cold.
3. The LNA's replica loop starts from ibias at vss. The 387 uA feed lifts ibias, and its three
   start-up devices and the shift PMOS drive the bias node until the replica takes over. With
   the bias node forced anywhere below its operating point, the loop drives at least 8 uA into
   it at ss_cold, so it has no second stable state.
4. vdd_if closes and the IF outputs go to vdd at once, then down to their common mode as the
   mixer's tail comes up.

The estimate was 2.9 us for the LNA loop and 0.3 us for the bank. The first cut took 0.89 to
1.74 us at the five corners, the longest at ss_cold.

The bench
---------

The power_down bench runs the whole chain with its LO and RF sources at rest behind 50 ohm: en
low from the operating point, then rising at 2 us, to 12 us. It prints off_current_ua (the vdd
pin's current averaged over the 0.5 us before the edge), off_gate_worst_mv and wake_up_us (every
block's current within 5 % of its mean over the last microsecond, the vdd pin's current
included, and the IF common mode within 10 mV). A planted fault leaves out one pull on a
block's mirror line.
