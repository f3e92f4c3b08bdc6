nemix datasheet
===============

nemix converts the 2.45 GHz backscatter of an RFID tag, taken from a 50 ohm antenna port, to a
differential IF. A cascode LNA with inductive degeneration drives an active RF balun, whose
outputs feed a Gilbert mixer. An active LO balun of the same topology drives the switch quad from a
0 dBm LO. The mixer's RF pair gets part of its current from PMOS bleed sources, so the switch quad
and the loads carry only half of the tail current. A cascode mirror bank from a 100 uA reference
biases every block.

All figures here come from ``signoff run signoff/nemix.toml`` on 2026-12-23, on the schematic
netlist of every block with estimated wire loads. The core is not drawn yet, so no figure is from
an extracted layout. The README holds the table of results against the specification's limits.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.2 V nominal, 1.08 to 1.32 V
   * - iref
     - input
     - 100 uA reference current, pushed into the pin
   * - rf_in
     - input
     - 50 ohm antenna port, AC-coupled on chip
   * - lo_in
     - input
     - LO, 0 dBm available from 50 ohm, terminated on chip in 50 ohm
   * - if_p, if_n
     - output
     - differential IF, each specified into 10 kohm in parallel with 0.5 pF

Operating point
---------------

.. list-table::
   :header-rows: 1

   * - Block
     - Current at tt
     - Notes
   * - lna
     - 4.07 mA
     - 3.99 to 4.09 mA over the corners
   * - rf_balun
     - 2.0 mA tail
     - 160 ohm loads
   * - lo_balun
     - 3.0 mA tail
     - driven into limiting, about 0.64 V peak-to-peak differential at the switch gates
   * - mixer
     - 2.0 mA tail, 1.0 mA bled
     - 610 ohm loads, IF common mode 0.81 V at tt and 0.70 V at ss_cold
   * - bias
     - about 0.8 mA with iref
     - six outputs of 100 uA
   * - chain
     - 12.3 mA
     - 14.7 mW at tt, LO running

Bleed ratio
-----------

The mixer bleeds b = 0.5 of its 2 mA tail through two PMOS sources, so each switch pair and load
carries 0.5 mA. We bound b from both sides:

- Headroom at ss_cold needs the IF common mode at least 0.15 V plus the IF peak above the switch
  sources. With 610 ohm loads the common mode is 0.706 V against switch sources at 0.415 V, and
  the load current must stay at or below 0.56 mA a side. So b is at least 0.44.
- The quad must keep 1.3 times the peak RF current of one side at -30 dBm available. That current
  is about 0.38 mA at ss_cold, where this chain has its most gain. So b is at most 0.51.

At b = 0.4 the typical gain was 1.3 dB lower. The bounds come from the core's block runs at
ss_cold and ff_cold, and leave out the residual carrier. The compression curves below show that
no corner compresses by 1 dB before -27 dBm.

Curves
------

The plots are made by ``tools/plots.py`` from the run folders of the same signoff run.

.. figure:: plots/lna.png

   S11 and noise figure of the LNA loaded by the core, at the four corners.

.. figure:: plots/compression.png

   Conversion gain against available RF power, RF 2.46 GHz, LO 2.45 GHz at 0 dBm.

.. figure:: plots/if_tt.png

   Differential IF at 10 MHz at tt, -50 dBm available, over the measurement window. The
   fast ripple is the LO and its harmonics, which the IF load does not filter.
