I/Q mode plan
=============

This is the plan for the I/Q mode as it went to review, with the reader's corrections (cases R1
to R6 of the design review) folded in. Its figures come from development runs of the divider on
the schematic LO balun, unless they name a signoff bench, which runs the drawn LO balun.

Top
---

nemix_iq has nemix's ports with lo2_in in place of lo_in and two IFs (if_i_p, if_i_n, if_q_p,
if_q_n). lo2_in at 2 f_LO drives the LO balun, unchanged and at its 3 mA. The LO balun clocks the
divider, whose two buffers drive one quad each. The RF balun is nemix's cell and drives both
mixers, each with its own coupling MIMs and bias lines. The bias bank gains five lines (the Q
mixer's tail, bleed and gate level, the divider's clock level and tails), which nemix leaves
open.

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
     - 0.1 to 0.25 V a side at 2 f_LO (390 ohm loads)
     - gates 0.90 V, tail 100 mV over VDSAT at rest
   * - two latches, clock devices on vss without a tail, gate level from a diode at 100 uA
     - about 1.8 mA each with the clock running, 1.3 mA at rest
     - 0.4 V a side at the latch outputs (345 ohm)
     - data gates 0.87 V, shared source 0.25 V, clock devices 80 mV over VDSAT at rest and in
       triode on the crest
   * - two output buffers, tailed pairs
     - 1.4 mA each
     - 0.21 to 0.36 V differential peak at the quads' gates
     - tails 46 mV or more over VDSAT over the clock period at +6 dBm
   * - three tail switches driven by en
     - none
     - none
     - 8 to 11 mV at ss

- The clock devices stand on vss because a tail under them would leave the clock about 80 mV at
  ss_cold. Without a tail a clock device answers its own gate alone, and the LO balun's outputs
  differ by 1.3 to 1.7 times at 2 f_LO. Driven straight from the LO balun, the divider's
  quadrature error was 2.3 to 4.7 degrees over -6 to +6 dBm. The clock amplifier passes only the
  difference.
- The clock gates' feeds are 2.6 kohm, so their DC level settles within a few ns of a change of
  the clock (case R1).
- The LO balun's differential output carries a second harmonic of 2 f_LO (16 % of the
  fundamental at +6 dBm, ss_cold), which moves the clock's edges unequally. The largest error
  over the divider bench's steps is 1.65 degrees (ff_cold, +6 dBm, signoff bench divider).
- nemix's LO balun gives its quad 238 to 297 mV at 0 dBm (signoff bench lo_drive), and the
  switches steer over a window of 100 to 125 mV, so the divider bench asks for 200 mV at every
  step.

Operating points
----------------

The divider's operating point with the clock at rest (LO balun schematic, lo2_in terminated,
ideal 100 uA lines), read from development runs at the five corners after the review. Margin is
VDS - VDSAT from the model's printout. The tail switches run in triode by design and are left
out.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - clock amplifier tail (mA), design 1.8
     - 1.66
     - 1.53
     - 1.42
     - 1.76
     - 1.83
   * - buffer tail (mA), design 1.4
     - 1.26
     - 1.17
     - 1.08
     - 1.33
     - 1.39
   * - latch at rest (mA)
     - 1.28
     - 1.17
     - 1.12
     - 1.37
     - 1.47
   * - least margin (mV) and device
     - 226, tail diode
     - 131, clock devices
     - 80, clock devices
     - 231, tail diode
     - 133, tail diode

With lo2_in at 0 dBm and 4.9 GHz, read over 6 to 12 ns of a development transient at each corner
(schematic LO balun, the quads' gates as 130 fF a line), the three tails keep 59 mV or more over
VDSAT (the buffers' at ss_cold). The devices that switch dip into triode on their crests: the
clock amplifier's pair down to -71 mV (ff_cold), the clock devices to -94 mV (ss_cold) and the
latch pairs to -99 mV (ff_cold).

The tails run 8 to 23 % under their design current at tt and ss, since they sit at a lower VDS
than their 12 um diode. The buffers' swing follows their current, and the row divider_range
reads it at every corner.

Benches and rows
----------------

- divider: seven steps of 20 ns in one deck, the nominal one (0 dBm, 4.9 GHz) first. divides is
  1 when every step's I and Q lines hold 95 % of their AC power in harmonics of half the clock and
  carry 200 mV or more. divider_quadrature holds the worst step's error to 3 degrees at every
  corner. A step whose error moves more than 0.2 degrees between its last two windows fails.
- divider_nominal: the nominal step alone, for iq_quadrature_mismatch, 20 samples at tt.
- iq_chain at the five corners only: both gains, their imbalance, the quadrature error and the
  supply power.
- iq_off: the I/Q top's off current with en low (case R3).
- lna_iq: S11 and NF with the I/Q core as the LNA's load.
- A noiseless transient does not leave the latches' balanced state, so the benches start the
  master with a 100 ps pulse of 50 uA (case R1). The record "Divider start" shows the loop
  starting from rising bank lines and from a supply ramp.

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
   * - divider with its two references
     - about 8 mA
   * - I/Q mode
     - about 24 mA, 28.5 to 29 mW

The row is 30 mW at tt, and 25 mW is not reached. The LO balun keeps its 3 mA, since the clock
amplifier needs its swing at -6 dBm. A lower clock level ratio cut the latches' current and cost
the swing at -6 dBm (case R4).

CPU
---

The I/Q chain costs 1.17 CPU-s per simulated ns at tt, about 140 CPU-s a run. The divider bench
holds 140 ns of transient, about 110 CPU-s at tt, and its nominal copy about 20 CPU-s a sample.
