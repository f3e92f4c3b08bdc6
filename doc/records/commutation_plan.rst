Commutation plan
================

This is the plan for a harder-switching quad, written before the design change and handed to one
reader for review. Its figures come from development runs of the schematic chain with the
extracted core's wiring added as capacitors (net by net, from the signoff run of the present
core at ss_hot). Those runs read 0.33 to 0.36 dB above the extracted chain at tt and ss_hot, and
every gain below is a development figure unless it says extracted.

Where the gain goes today
-------------------------

At ss_hot the extracted chain gives 16.23 dB, 1.77 dB short of the 18 dB project row. The mixer
gives 3.5 dB from its gates to the IF, against (2/pi) gm R = 6.6 dB for its measured RF current
(8.8 mS over the gate voltage, 385 ohm a side). A current probe at one switch shows the quad
passing 3.7 dB less IF current than ideal commutation of that RF current:

- about 1.5 dB from soft switching. The switches sit at gm/ID 13.6 at the LO crossing, a
  transition window 2/(gm/ID) of 147 mV, against 248 mV peak differential of LO at the gates. A
  tanh pair at that ratio loses 1.46 dB of the square wave's fundamental.
- about 1.4 dB at the RF pair drain node, where about 200 fF (devices and wiring) meets the
  switches' conductance of about 5 mS at 2.46 GHz.
- the rest in the LO's distortion and the node's swing at 2 f_LO.

The reader's carrier
--------------------

A -30 dBm carrier at f_LO costs 2.6 dB at ss_hot with its phase at 90 degrees to the LO source,
and only 0.26 dB at 0 degrees. A phase sweep (0, 45, 90, 135, 180 and 270 degrees) puts the
worst loss where the carrier's IF DC is largest, that is, where the carrier is in phase with
the LO at the switches, 90 to 120 degrees from the sources. The quad does not run dry (the
switch current never falls below zero), and the RF pair keeps 47 mV or more. The loss is
intermodulation ahead of the quad: the carrier modulates the gain of the LNA, the RF balun and
the RF pair at 2 f_LO, which puts an image of the wanted tone at 2 f_LO - f_RF (2.44 GHz). A
direct-conversion mixer folds that image onto the same IF, in anti-phase when the carrier is
in phase with the LO. The image stands at 8 % of the wanted tone at the LNA output, 10.6 % at
the balun output and 12 % in the RF pair current. Harder switching does not touch it: twice the
switch width, or 3 dB more LO, each left the loss at 2.6 dB.

Changes
-------

Power and every current stay as they are (15.6 mW at tt).

.. list-table::
   :header-rows: 1

   * - device
     - today
     - plan
     - reason
   * - switches xs1 to xs4
     - 32 um, 8 fingers
     - 64 um, 16 fingers
     - gm/ID 15.6 to 19.8 at the crossing, window 101 to 128 mV; VGS 40 mV lower
   * - RF pair xm1, xm2
     - 60 um, 10 fingers
     - 72 um, 12 fingers
     - gm 8 % higher, VDSAT 10 mV lower
   * - mixer loads
     - 450 ohm
     - 540 ohm
     - 1.4 dB more gain; the IF common mode falls 40 mV
   * - LO divider
     - 0.83 of the span
     - 0.68 of the span
     - moves the switches' freed room from the RF pair to the switches on the crest, more
       at fast and high-supply corners, where the span is larger
   * - LO balun loads
     - 118 ohm
     - 130 ohm
     - 10 % more LO at the gates

Levels, swings and margins
--------------------------

Development runs of the planned chain. Margins are the least VDS - VDSAT over the 100 ns window
with the LO running.

.. list-table::
   :header-rows: 1

   * - corner
     - gain
     - LO at gates, peak diff.
     - IF common mode
     - switch gm/ID at crossing
     - RF pair margin
     - switch margin
     - LO balun driven device
   * - tt
     - 21.96 dB
     - 273 mV
     - 0.909 V
     - 17.2
     - 162 mV
     - 111 mV
     - 155 mV
   * - ss_hot
     - 18.89 dB
     - 243 mV
     - 0.820 V
     - 16.5
     - 60 mV
     - 117 mV
     - 133 mV
   * - ss_cold
     - 24.47 dB
     - 286 mV
     - 0.788 V
     - 19.8
     - 68 mV
     - 130 mV
     - 145 mV
   * - ff_cold
     - 24.11 dB
     - 304 mV
     - 1.001 V
     -
     - 264 mV
     - 112 mV
     - 186 mV
   * - ff_hot
     - 19.31 dB
     - 262 mV
     - 1.033 V
     - 15.6
     - 254 mV
     - 93 mV
     - 171 mV
   * - ff, 1.08 V, 85 C (crossing)
     - 18.48 dB
     - 247 mV
     - 0.808 V
     - 15.7
     - 110 mV
     - 31 mV
     - 68 mV

With the carrier at 90 degrees the planned chain gives 16.41 dB at ss_hot (2.5 dB of
desense). The mixer tail keeps 60 to 99 mV at the five corners.

Expected results, open points
-----------------------------

- conv_gain_margin: about 18.5 dB at ss_hot on the extracted core, 0.5 dB over the row.
- carrier_gain: about 16 dB at ss_hot, over 15 dB.
- carrier_desense: missed at about 2.5 dB. It needs the front end's gain modulation by the
  carrier cut about three times (its third-order intercept up by about 5 dB). Three attempts
  are planned: the RF balun and RF pair at lower gm/ID, the LNA input device at lower gm/ID with
  the match restored, and less front gain against more mixer gain.
- The switches keep 31 mV at the crossing ff, 1.08 V, 85 C, where a divider that leaves the RF
  pair 60 mV at ss_hot cannot lower the LO level further.
- The commutation stays short of the architecture's target (a window under a third of the LO
  amplitude): the ratio goes from 1.7 to 2.0 to 2.4.

Revision after review
---------------------

The reader's cases are P1 to P10 in the design review. Two changed the plan.

- The carrier figures above were read 20 ns after the carrier started, while the LNA's bias
  settles over about 400 ns. Read after 200 ns, the carrier costs 0.3 to 0.7 dB on the design
  before the change (chain_carrier bench, all five corners), so no attempt on the front end's
  linearity was made. The image fractions above come from the same unsettled window.
- The plan reopened the crossing ff, 1.08 V, 85 C: the switches kept 34 mV on the crest on the
  extracted core. The mixer loads went to 500 ohm instead of 540, and the LO balun kept its
  118 ohm loads, which did not raise the LO at the doubled switch gates anyway. The gain given up
  there came back from RF balun loads of 250 ohm, which move the balun's output pole down but
  raise its gain by about 0.7 dB at 2.46 GHz.

The design as built, from ``signoff sim signoff/nemix.toml chain headroom balun`` and the
crossings' chain and headroom benches on the extracted core (2026-12-24):

.. list-table::
   :header-rows: 1

   * - corner
     - gain
     - LO at gates
     - least VDS - VDSAT
     - RF balun imbalance
   * - tt
     - 21.96 dB
     - 257 mV
     - 62.7 mV
     - 0.76 dB
   * - ss_hot
     - 18.83 dB
     - 227 mV
     - 53.9 mV
     - 0.90 dB
   * - ss_cold
     - 24.45 dB
     - 269 mV
     - 52.4 mV
     - 0.87 dB
   * - ff_cold
     - 24.14 dB
     - 287 mV
     - 60.1 mV
     - 0.75 dB
   * - ff_hot
     - 19.30 dB
     - 246 mV
     - 57.4 mV
     - 0.66 dB
   * - ff, 1.08 V, 85 C
     - 18.48 dB
     - 232 mV
     - 54.7 mV
     -

The least margins are the bias bank's, as before the change; the RF pair keeps 62 mV at ss_hot.
