nemix datasheet
===============

nemix converts the 2.45 GHz backscatter of an RFID tag, taken from a 50 ohm antenna port, to a
differential IF. A cascode LNA with inductive degeneration drives an active RF balun, whose
outputs feed a Gilbert mixer. An active LO balun of the same topology drives the switch quad from a
0 dBm LO. The mixer's RF pair gets part of its current from PMOS bleed sources, so the switch quad
and the loads carry less than half of the tail current. A cascode mirror bank from a 100 uA
reference biases every block.

The figures here come from ``signoff run signoff/nemix.toml`` on 2026-12-24, with the extracted
netlist of nemix_core (RF balun, mixer and coupling MIMs) and the LNA, LO balun and bias bank as
schematics with estimated wire loads, unless a line says otherwise. The README holds the table of
results against the specification's limits.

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
     - Current
     - Notes
   * - lna
     - 3.84 mA at tt
     - 3.74 to 3.93 mA over the corners, set by a four-finger replica at 387.5 uA
   * - rf_balun
     - 2.0 mA tail
     - 200 ohm loads
   * - lo_balun
     - 3.0 mA tail
     - 265 to 347 mV peak differential at the switch gates over the corners
   * - mixer
     - 2.0 mA tail, 1.05 mA bled at tt
     - b = 0.53, 450 ohm loads, IF common mode 0.83 V at ss_cold to 1.07 V at ff_hot
   * - bias
     - about 2.0 mA with iref
     - outputs of 387.5 uA (lna), 100 uA (rf_balun, lo_balun, mixer gate level) and 400 uA
       (mixer tail and bleed diodes)
   * - chain
     - 12.9 mA at tt
     - 15.4 mW at tt with the LO running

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

Layout
------

The drawn core, nemix_core, is described in the README, section Layout, with its matching and
its extracted wiring capacitance.

.. figure:: plots/core_layout.png

   nemix_core as drawn by ``layout/core.py``, 181.5 um by 150.9 um.

Curves
------

The plots are made by ``tools/plots.py`` (``make plots``) from the run folders of the same
signoff run.

.. figure:: plots/lna.png

   S11 and noise figure of the schematic LNA loaded by the extracted core, at the five corners.

.. figure:: plots/compression.png

   Conversion gain against available RF power, RF 2.46 GHz, LO 2.45 GHz at 0 dBm, extracted
   core, five corners.

.. figure:: plots/if_tt.png

   Differential IF at 10 MHz at tt, -50 dBm available, over the measurement window. The
   fast ripple is the LO and its harmonics, which the IF load does not filter.
