I/Q mode plan
=============

This is the plan for the I/Q mode as it went to review. Its figures come from development runs of
a first cut of the divider on the schematic LO balun, and from the signoff bench divider with the
drawn LO balun where that is named.

Top
---

nemix_iq has nemix's ports with lo2_in in place of lo_in and two IFs (if_i_p, if_i_n, if_q_p,
if_q_n). lo2_in at 2 f_LO drives the LO balun, unchanged and at its 3 mA. The LO balun clocks the
divider, whose two buffers drive one quad each. The RF balun is nemix's cell and drives both
mixers, each with its own coupling MIMs and bias lines.

Divider
-------

.. list-table::
   :header-rows: 1

   * - Stage
     - Current at tt
     - Swing
     - Stack at ss_cold (1.08 V)
   * - clock amplifier, tailed pair, gates DC-coupled to the LO balun's outputs
     - 1.8 mA
     - 0.1 to 0.25 V a side at 2 f_LO (pole near 3 GHz with 390 ohm)
     - gates 0.90 V, tail node 0.30 V against the tail's VDSAT of about 0.13 V
   * - two latches, clock pairs on vss without a tail, gate level from a diode at 100 uA
     - about 1.2 mA each, rising with the clock swing
     - 0.4 V a side at the latch outputs (345 ohm)
     - data gates 0.90 V, shared source 0.28 V, clock devices in triode on the crest
   * - two output buffers, tailed pairs
     - 1.2 mA each
     - 0.24 to 0.33 V differential peak at the quads' gates
     - gates 0.90 V, tail node 0.29 V

- The clock pairs stand on vss because a tail under them would leave the clock about 80 mV at
  ss_cold. Without a tail a clock device answers its own gate alone, and the LO balun's outputs
  differ by 1.3 to 1.7 times at 2 f_LO. Driven straight from the LO balun the divider's
  quadrature error was 2.3 to 4.7 degrees over -6 to +6 dBm. The clock amplifier passes only the
  difference (0.2 to 1.5 degrees at tt, schematic LO balun).
- The LO balun's differential output carries a second harmonic of 2 f_LO (16 % of the
  fundamental at +6 dBm, ss_cold), which moves the clock's edges unequally and becomes quadrature
  error. With the drawn LO balun the divider bench reads 1.0 to 2.1 degrees at 0 dBm and up to
  3.6 degrees at +6 dBm (ss_cold).
- Least swing at the quads' gates over -6 to +6 dBm and 4.8 to 5.0 GHz: 236 mV at ss_hot, -6 dBm,
  5.0 GHz. nemix's LO balun gives the quad 238 to 297 mV at 0 dBm (signoff bench lo_drive). The
  quads' switches have a window of 100 to 125 mV, so the divider bench asks for 200 mV.

Rows
----

- divider bench: seven steps in one deck, the nominal one (0 dBm, 4.9 GHz) first. divides is 1
  when every step's I and Q lines hold 95 % of their AC power in harmonics of half the clock and
  carry 200 mV or more. divider_quadrature holds the nominal step's error to 3 degrees at every
  corner, and the worst step is printed.
- iq_quadrature_mismatch reads a short copy of the bench with the nominal step alone, 20
  samples at tt.
- iq_chain at the five corners only: both gains, their imbalance, the quadrature error and the
  supply power.
- A noiseless transient does not leave the latches' balanced state, so the benches start the
  master 0.1 V apart. A record shows the loop starting from en and from a supply ramp in mismatch
  samples, and free-running with lo2_in absent.

Power at tt
-----------

.. list-table::
   :header-rows: 1

   * - Item
     - Current
   * - nemix as measured (15.70 mW)
     - 13.1 mA
   * - second mixer with its three references
     - 2.9 mA
   * - clock amplifier, latches, buffers and the divider's two references
     - about 6.7 mA
   * - I/Q mode
     - about 22.7 mA, 27 mW

The row is 30 mW at tt, and 25 mW is not reached. The LO balun keeps its 3 mA, since the clock
amplifier needs its swing at -6 dBm.

CPU
---

The divider bench costs about 75 CPU-s at tt (98 ns of transient). The mismatch row's short copy
is about 11 CPU-s a sample. The I/Q chain is measured before its window is set.
