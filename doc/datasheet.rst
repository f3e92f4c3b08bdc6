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

The mixer bleeds b = 0.53 of its 2 mA tail through two PMOS sources, so each switch pair and
load carries about 0.47 mA. Nine diode fingers and twelve source fingers of one size set the
ratio, and the tail and the bleed diode each take 400 uA from four copies in the bias bank, which
keeps the spread of b small. We bound b from both sides with the LO running:

- Headroom. A lower b puts more current through the loads and the switches, which lowers the
  switch sources and with them the RF pair's VDS on the LO crossing. In chain runs on the
  schematic core at b = 0.44, 0.49 and 0.54, the RF pair's least margin over the window at
  ss_hot went 46, 54 and 62 mV, and at b = 0.44 and 0.49 the switches' least at ff_cold went
  52 and 70 mV. The RF pair reaches 50 mV near b = 0.47, which is the lower bound.
- The quad's current. A higher b leaves the quad less current to carry the RF signal. The
  compression runs on the schematic core gave -23.5 dBm at ff_cold for b = 0.49, -23.8 dBm for
  b = 0.54 and -24.4 dBm for b = 0.62 (-25.1 dBm at ss_cold), the highest ratio run. The upper
  bound is set at 0.61, below that run, and the -30 dBm limit does not bind there.

The row bleed_ratio holds every sample of the 20-sample mismatch run inside 0.47 to 0.61 at
every corner. At tt the samples spread from 0.502 to 0.538 with a sigma of 0.011, which puts
b within 0.49 to 0.56 at 3 sigma.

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
