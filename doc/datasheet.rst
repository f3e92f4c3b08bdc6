nemix datasheet
===============

Design
------

nemix converts the 2.45 GHz backscatter of an RFID tag, taken from a 50 ohm antenna port, to a
differential IF, on IHP SG13G2 sg13_lv MOS at 1.2 V (1.08 to 1.32 V, -40 to 85 C). Five blocks
make it:

- lna: a cascode (M1 common source, M2 common gate with its gate at vdd) with inductive source
  degeneration, a gate coil and an extra gate-source MIM, sized for noise and input match at
  4 mA. Its bias comes from a four-finger replica of M1 under a copy of M2 in a loop.
- rf_balun: an NMOS pair with 200 ohm poly loads; one gate takes the LNA, the other sits at AC
  ground through 4 pF.
- lo_balun: the same topology driven into limiting by a 0 dBm LO through a 50 ohm termination and
  a MIM divider; its gate level follows the pair's threshold.
- mixer: a Gilbert cell whose RF pair takes b = 0.53 of its 2 mA tail from PMOS bleed sources,
  so the switch quad and the 450 ohm loads carry less than half of it. That leaves the stack its
  headroom at 1.08 V.
- bias: a cascode mirror bank from the 100 uA bench reference, with two uncascoded feeds (the
  mixer's gate level and the LNA's replica).

nemix_core (the RF balun, the mixer and their four coupling MIMs) is drawn; the LNA, the LO
balun and the bias bank are schematics with estimated wire loads. Coils are lumped models with a
Q of 12, outside the core.

Where the figures come from
---------------------------

Unless a line says otherwise, the figures come from ``signoff run signoff/nemix.toml`` on
2026-12-24 in the working tree (its spec check took 19 minutes on 8 cores), which simulates the
extracted netlist of nemix_core with the other blocks as schematics. Figures marked "model" come
from the Verilog-A model in the same run, or from ``make records`` with that run's model
parameters, or from ``make records-iip2``. The crossings come from ``make crossings``, and the
core's own figures from ``signoff run signoff/core.toml``, all on the same day.

That signoff run was made before three late changes: the mixer's LO divider went from 0.845 to
0.83 of its span, b from 0.53 to 0.55, and the RF pair drain nets moved to the lowest tracks of
the core's channel. The row tables below were not run again in full with them. The sections Bleed
ratio, Crossings and Layout give figures of the present design, each with its run, and the CI run
of this design prints every row again. Shorter runs with the present design
read 19.76 dB of conversion gain at tt, 16.23 dB at ss_hot and -23.8 dBm of IP1dB at ff_cold
(``signoff sim signoff/nemix.toml chain`` and ``compression``).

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

Supply, currents and modes
--------------------------

nemix has one operating mode: powered, with iref and the LO applied. It holds no logic, no
enable and no trim; the specification's scope has none. From a supply ramp of 100 ns with every
node at 0 V, the LNA's bias loop starts by itself and the LNA reaches its current within 2.9 us
(row lna_startup).

Block currents at the chain's operating point, in mA, from the headroom bench's operating point
(``tools/currents.py`` reads its stack.log); supply power from the chain bench with the LO
running, supply and reference together.

.. list-table::
   :header-rows: 1

   * - Corner
     - lna
     - rf_balun tail
     - lo_balun tail
     - mixer tail
     - mixer bled
     - bias bank from vdd
     - supply power
   * - tt (1.2 V, 27 C)
     - 3.97
     - 1.95
     - 2.88
     - 1.97
     - 1.05
     - 1.41
     - 15.6 mW
   * - ss_hot (1.08 V, 85 C)
     - 3.89
     - 1.86
     - 2.76
     - 1.94
     - 1.03
     - 1.38
     - 13.6 mW
   * - ss_cold (1.08 V, -40 C)
     - 3.94
     - 1.82
     - 2.59
     - 1.89
     - 1.04
     - 1.39
     - 13.4 mW
   * - ff_cold (1.32 V, -40 C)
     - 4.07
     - 2.03
     - 3.00
     - 1.99
     - 1.07
     - 1.43
     - 17.6 mW
   * - ff_hot (1.32 V, 85 C)
     - 4.05
     - 2.05
     - 3.14
     - 2.07
     - 1.07
     - 1.43
     - 17.9 mW

The bank's figure counts the currents it feeds to the blocks' reference diodes. The LO reaches
the switch gates at 248 to 320 mV peak differential over the corners (283 mV at tt), and the IF
common mode sits at 0.83 V (ss_cold) to 1.07 V (ff_hot).

Results
-------

Every row at the five corners, from the run above. "Extracted" means the extracted core inside
the chain with the other blocks as schematics.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
     - Source
   * - conv_gain (dB)
     - at least 15
     - 19.69
     - 16.15
     - 22.22
     - 22.11
     - 16.83
     - extracted
   * - s11 (dB)
     - at most -8
     - -21.6
     - -21.5
     - -21.2
     - -22.2
     - -21.5
     - schematic LNA, extracted load
   * - lna_nf (dB)
     - at most 4
     - 1.94
     - 2.34
     - 1.57
     - 1.54
     - 2.31
     - schematic LNA, extracted load
   * - balun_gain_imbalance (dB)
     - at most 1
     - 0.72
     - 0.85
     - 0.82
     - 0.73
     - 0.63
     - extracted
   * - balun_phase_error (deg)
     - at most 6
     - 0.18
     - 1.18
     - 0.88
     - 0.72
     - 1.13
     - extracted
   * - if_offset, sigma of 20 samples (mV)
     - at most 10
     - 3.28
     - 3.26
     - 3.30
     - 3.33
     - 3.24
     - extracted, mismatch run
   * - ip1db (dBm)
     - at least -30
     - -23.1
     - -21.8
     - -24.4
     - -23.7
     - -21.5
     - extracted
   * - supply_power (mW)
     - at most 25
     - 15.6
     -
     -
     -
     -
     - extracted, tt only
   * - lna_stability, least mu
     - at least 1
     - 1.41
     - 1.41
     - 1.40
     - 1.40
     - 1.41
     - schematic LNA, extracted load
   * - lna_bias_loop (deg)
     - at least 45
     - 97.4
     - 97.8
     - 97.5
     - 96.3
     - 98.1
     - schematic LNA, extracted load
   * - lna_startup (mA)
     - 3.6 to 4.4
     - 3.97
     - 3.89
     - 3.94
     - 4.07
     - 4.05
     - schematic LNA, extracted load
   * - model_gain, model less transistors (dB)
     - at most 1
     - 0.24
     - 0.21
     - 0.31
     - 0.29
     - 0.21
     - model against extracted
   * - dsb_nf at 100 kHz, stretch (dB)
     - at most 12
     - 18.4
     - 22.0
     - 16.6
     - 15.9
     - 20.7
     - model, an estimate; missed
   * - iip2, stretch, 20 samples (dBm)
     - at least 30
     - 17.8 to 38.4, mean 24.2 (CI's run)
     -
     -
     -
     -
     - model per mismatch sample; missed
   * - stack_headroom, project row (mV)
     - at least 50
     - 62.7
     - 53.8
     - 52.4
     - 60.1
     - 57.4
     - extracted
   * - bleed_ratio, 20 samples, project row
     - 0.47 to 0.61
     - 0.51 to 0.56
     - 0.51 to 0.55
     - 0.52 to 0.58
     - 0.51 to 0.57
     - 0.50 to 0.54
     - extracted, mismatch run
   * - lna_current, project row (mA)
     - 3.6 to 4.4
     - 3.97
     - 3.89
     - 3.94
     - 4.07
     - 4.05
     - schematic LNA, extracted load

The project's rows bias_output_resistance (at least 100 kohm, least 168 kohm at ss_hot) and
bias_reference_step (at most 20 %, most 12.1 % at ff_cold) judge the schematic bias bank. Its two
uncascoded feeds give 35 to 102 kohm (mixer gate level) and 41 to 110 kohm per reference copy
(LNA) over the corners.

Bleed ratio
-----------

The mixer bleeds b = 0.55 of its 2 mA tail through two PMOS sources, so each switch pair and
load carries about 0.45 mA. Nine diode fingers and twelve source fingers, 3 % wider than the
diode's, set the ratio, and the tail and the bleed diode each take 400 uA from four copies in the
bias bank, which keeps the spread of b small. b is bounded from both sides with the LO running:

- Headroom. A lower b puts more current through the loads and the switches, which lowers the
  switch sources and with them the RF pair's VDS on the LO crossing, and takes VDS from the
  switches on the LO crest. Headroom bench runs on the schematic core with the LO divider at
  0.83 and ten and eleven bleed fingers (``signoff sim signoff/nemix.toml headroom --schematic``,
  2026-12-24) gave the RF pair 45.7 mV at b = 0.46 and 53.0 mV at b = 0.50 at ss_hot, and the
  switches 52.9 and 70.7 mV at ff_cold. The RF pair reaches 50 mV near b = 0.485, and the lower
  bound is 0.49. At b = 0.55 the RF pair keeps 62.3 mV at ss_hot on the extracted core.
- The quad's current. A higher b leaves the quad less current to carry the RF signal, so the
  mixer compresses earlier. On the schematic core, fourteen bleed fingers (b = 0.65 at ff_cold)
  gave -26.1 dBm at ff_cold (``signoff sim signoff/nemix.toml compression --schematic``,
  2026-12-24). The upper bound is set at 0.61, below the highest ratio run, where the -30 dBm
  limit still does not bind.

The row bleed_ratio holds every sample of the 20-sample mismatch run inside 0.49 to 0.61 at
every corner. Development runs of the bleed bench at the two extreme corners (``signoff sim
signoff/nemix.toml bleed --samples 20``, 2026-12-24) read 0.522 to 0.557 at ff_hot and 0.542 to
0.597 at ss_cold.

Crossings
---------

Each block's shortest bench at the crossings that the specification's ranges allow, beyond the
locked corners, is in the document "Crossings" (``make crossings``). At ff, 1.08 V, 85 C with
bcs resistors and wcs MIM the mixer keeps 54.5 mV (its tail), and the switches 56.4 mV on the LO
crest, since the LO divider went to 0.83 and b to 0.55 (record "Crossing at ff, 1.08 V, 85 C").

Layout
------

nemix_core measures 181.5 um by 153.9 um. The README, section Layout, gives its floorplan and
matching: the RF pair and the switch quad common-centroid, the loads and the bleed sources
interleaved, dummies at every edge. Its extracted wiring capacitance is 771 fF, of which 44.0 fF
and 42.5 fF sit on the mixer's RF pair drain nodes, against 5 fF that the schematic estimated.
The devices there hold about 111 fF of their own, against 60 fF budgeted for the whole node, so
the node's pole lies at 9.05 to 9.79 GHz rather than above 4 f_LO (9.8 GHz), and costs 0.28 to
0.32 dB at f_LO (``signoff sim signoff/nemix.toml drain_node``, record "RF pair drain node"). That
row is on the pending list as out of reach.

.. figure:: plots/core_layout.png

   nemix_core as drawn by ``layout/core.py``, 181.5 um by 153.9 um.

The model
---------

``model/nemix.va`` is continuous-time Verilog-A, compiled by OpenVAF (``make model``). Its ports
are rf_in, lo_in, if_p and if_n, and it reads:

- input: i(rf_in) = v(rf_in) / rin, and lo_in is a 50 ohm termination;
- front end: vg = a_lna a_balun (v(rf_in) + vn), the differential voltage at the mixer gates;
- RF pair: i_rf = a1 vg + a3 vg^3;
- commutation: s = tanh(v(lo_in) / vlo_k);
- after it: i_if = s i_rf + a2 vg^2 + ios, the second-order term and the offset;
- IF: each side draws (v - vcm) / rout + cout dv/dt, with i_if / 2 into if_p and out of if_n;
  the next stage's 10 kohm and 0.5 pF add the IF pole;
- noise: vn has a white density sn and a flicker density kn / f.

The model bench (``nemix/model.py``, a command bench) sets every parameter at the corner from
block runs of the transistors: an AC and .noise run of the whole chain at 2.46 GHz (rin, a_lna,
a_balun and the front end's input noise); a transient of the bias bank, the LO balun and the
extracted core, driven at the core's RF port at two RF levels and at 0 and -6 dBm LO (a1, a3 from
the gain from gates to IF, vlo_k from how that gain follows the LO, a2 from the IF DC shift
between the RF levels, ios, vcm); and an AC and .noise run of the core with the LO still (rout,
cout and the mixer's IF noise, referred to the input through the chain's gain). It then runs the
model and the transistor chain in one deck at -50 dBm RF and 0 dBm LO.

Parameters, from the run above:

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - rin (ohm)
     - 45.0
     - 43.6
     - 46.7
     - 46.7
     - 43.6
   * - a_lna (V/V)
     - 4.94
     - 4.82
     - 4.50
     - 4.64
     - 4.90
   * - a_balun (V/V)
     - 1.094
     - 1.005
     - 1.279
     - 1.191
     - 1.009
   * - a1 (mA/V)
     - 10.83
     - 9.54
     - 10.75
     - 11.78
     - 10.83
   * - a3 (mA/V^3)
     - -101
     - -80
     - -118
     - -122
     - -83
   * - a2 (mA/V^2)
     - -0.260
     - -0.211
     - -0.182
     - -0.313
     - -0.229
   * - ios (uA)
     - -2.12
     - -1.70
     - -3.44
     - -2.46
     - -1.61
   * - vlo_k (mV)
     - 188
     - 235
     - 128
     - 143
     - 246
   * - rout (ohm)
     - 350
     - 328
     - 398
     - 380
     - 312
   * - cout (fF)
     - 79
     - 79
     - 79
     - 79
     - 78
   * - vcm (V)
     - 0.986
     - 0.889
     - 0.865
     - 1.086
     - 1.108
   * - sn (nV^2/Hz)
     - 0.70
     - 1.30
     - 0.48
     - 0.46
     - 1.07
   * - kn (uV^2)
     - 1.16
     - 2.61
     - 0.79
     - 0.66
     - 1.89

Agreement with the transistors, conversion gain at -50 dBm RF and 0 dBm LO in one deck:

.. list-table::
   :header-rows: 1

   * - Corner
     - transistors (dB)
     - model (dB)
     - model less transistors (dB)
   * - tt
     - 19.69
     - 19.93
     - 0.24
   * - ss_hot
     - 16.15
     - 16.36
     - 0.21
   * - ss_cold
     - 22.22
     - 22.53
     - 0.31
   * - ff_cold
     - 22.11
     - 22.41
     - 0.29
   * - ff_hot
     - 16.83
     - 17.04
     - 0.21

The model reads 0.2 to 0.3 dB high at every corner. The cause was not traced: the front end's
gain comes from an AC run of the whole chain and the mixer's from a transient of the core driven
from 50 ohm, and the two meet at the mixer gates.

The DSB noise figure at 100 kHz is an estimate: ngspice has no periodic noise analysis, so the
bench runs .noise on the model with the LO input held at ten times vlo_k, where the commutation
is a fixed gain, and the 50 ohm source at 290 K. The mixer's share comes from a .noise run of
the core with the LO still, where the quad sits balanced and its switches' noise reaches the IF
in full all the time; a switching quad passes it only around each LO crossing, so the estimate
overstates it. The switches' flicker noise dominates at 100 kHz, and the estimate misses the
12 dB of the stretch row at every corner (15.9 to 22.0 dB).

The second-order term a2 of the nominal core comes out at -0.18 to -0.31 mA/V^2. The model_iip2
bench gives the model each mismatch sample's a2, from a shorter mixer run at a 50 MHz IF, and the
model prints the two-tone IIP2 of the stretch row (two tones 1 MHz apart at -30 dBm each). Over
200 samples at tt (``make records-iip2``), a2 has a mean of -0.24 mA/V^2, close to the nominal
core's, and a sigma of 0.091 mA/V^2, and the IIP2 runs from 16.4 to 54.3 dBm with a mean of
23.7 dBm. 12 samples reach the stretch row's +30 dBm. A systematic second-order term sets the
mean and mismatch spreads it. Part of the measured term may be the settling of the mixer's gate
feeds (23 kohm and 0.97 pF, about 22 ns) after the RF level steps; the two were not separated.
The row runs 20 samples at tt; in CI's run on a clean clone they gave 17.8 to 38.4 dBm with a
mean of 24.2 dBm.

Records on the model
--------------------

``make records`` runs the model alone at each corner with the run's parameters, outside CI, and
writes the document "Model records" with its tables: the conversion gain against IF from
100 kHz to 20 MHz, the 1 dB compression point over -60 to -3 dBm, and IIP3 from two tones at
three levels. ``make records-iip2`` runs the model_iip2 bench over 200 mismatch samples at tt and
writes the document "Model IIP2 over mismatch samples".

- The model's gain is flat from 100 kHz to 20 MHz within 0.01 dB: its one IF pole, rout beside
  the next stage's 10 kohm with cout and 0.5 pF, lies near 800 MHz.
- Its 1 dB compression point lies 0.4 to 1.0 dB above the transistors' (row ip1db): -22.6 against
  -23.1 dBm at tt, -20.8 against -21.8 at ss_hot, -23.8 against -24.4 at ss_cold, -23.3 against
  -23.7 at ff_cold and -20.6 against -21.5 at ff_hot. The model's compression is a3 alone.
- Its IIP3 from two tones at -40 dBm is -12.7 dBm at tt and -14.1 to -10.9 dBm over the corners,
  about 10 dB above its 1 dB point, as a pure third-order term gives.

.. figure:: plots/model_if_response.png

   Model: conversion gain against IF at -50 dBm RF and 0 dBm LO, five corners (``make records``).

Curves
------

The plots are made by ``tools/plots.py`` (``make plots``) from the run folders of the run above.

.. figure:: plots/lna.png

   S11 and noise figure of the schematic LNA loaded by the extracted core, at the five corners.

.. figure:: plots/compression.png

   Conversion gain against available RF power, RF 2.46 GHz, LO 2.45 GHz at 0 dBm, extracted
   core, five corners.

.. figure:: plots/gain_temperature.png

   Conversion gain against temperature: the slow corners at 1.08 V, the fast at 1.32 V, and tt.

.. figure:: plots/offset_histogram.png

   IF offset of the 20 mismatch samples at each corner, extracted core.

.. figure:: plots/if_tt.png

   Differential IF at 10 MHz at tt, -50 dBm available, over the measurement window. The
   fast ripple is the LO and its harmonics, which the IF load does not filter.
