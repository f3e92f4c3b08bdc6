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
- rf_balun: an NMOS pair with poly loads; one gate takes the LNA, the other sits at AC ground
  through 4 pF. The driven side's load is 250 ohm and the other side's 270 ohm, because through
  the tail's admittance at 2.45 GHz the driven device carries 5 to 8 % more signal current.
- lo_balun: the same topology driven into limiting by a 0 dBm LO through a 50 ohm termination and
  a MIM divider; its gate level follows the pair's threshold, and a 0.12 pF MIM on its tail
  balances the driven device's feed-forward.
- mixer: a Gilbert cell whose RF pair takes b = 0.55 of its 2 mA tail from PMOS bleed sources,
  so the switch quad and the 500 ohm loads carry less than half of it. That leaves the stack its
  headroom at 1.08 V. The switches are wide enough to sit at gm/ID 16 to 20 at the LO crossing,
  so they commutate over about +-100 to +-125 mV of the LO.
- bias: a cascode mirror bank from the 100 uA bench reference, with two uncascoded feeds (the
  mixer's gate level and the LNA's replica). It also holds the power-down switches that en
  drives.

nemix_core (the RF balun, the mixer and their four coupling MIMs) and lo_balun are drawn; the
LNA and the bias bank are schematics with estimated wire loads. Coils are lumped models with a Q
of 12, outside the core.

A second top, nemix_iq, has an I and a Q channel: the same LO balun clocks a CML divide-by-two
from a LO at twice the frequency, and one RF balun drives two mixers (section I/Q mode).

Where the figures come from
---------------------------

Unless a line says otherwise, the figures come from the CI run (``bash .ci/run``) on a clean
clone of commit 988de14 with an empty HOME on 2026-12-25, whose ``signoff run
signoff/nemix.toml`` simulates the extracted netlists of nemix_core and lo_balun with the LNA and
the bias bank as schematics. That run's row bleed_ratio had no value, because the stack script
refused 2 of its 100 operating points (ss_cold), which ngspice had found only by its transient
fallback. The script now solves such a point again by Newton from the fallback's own node
voltages; a development run of the bleed bench at ss_cold with it gave the other 18 values
exactly and 0.557 and 0.565 for the two, and the tables include them. Figures marked "model" come
from the Verilog-A model in the same run. The drawn blocks' own figures come from ``signoff run
signoff/core.toml`` and ``signoff/lo_balun.toml`` in the same run, and the records on the model
from ``make records`` with that run's parameters. The crossings were run on the design before
power-down and the drawn LO balun and were not run again.

The RF balun's loads and output tracks changed after that run. Its four rows in section Results
come from a development run of the balun bench on the changed design at the five corners with 20
mismatch samples each (``signoff sim signoff/nemix.toml balun``, 2026-12-25), and the other rows
were not run again for these tables. A development run of the chain bench on the changed design
read conv_gain 0 to 0.06 dB higher (18.66 dB at ss_hot).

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
     - 100 uA reference current, pushed into the pin; the pin sits at least 155 mV under vdd
       (ss_cold), and sinks to vss with en low
   * - en
     - input
     - power-down, 1.2 V CMOS level, high to run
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

nemix runs with en high, iref and the LO applied, and is powered down with en low (section
Power-down). It holds no logic and no trim. From a supply ramp of 100 ns with every node at 0 V
and en tied to vdd, the LNA's bias loop starts by itself and the LNA reaches its current within
2.9 us (row lna_startup).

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
     - 4.00
     - 1.96
     - 2.90
     - 2.02
     - 1.10
     - 1.42
     - 15.7 mW
   * - ss_hot (1.08 V, 85 C)
     - 3.93
     - 1.88
     - 2.78
     - 1.99
     - 1.07
     - 1.40
     - 13.8 mW
   * - ss_cold (1.08 V, -40 C)
     - 3.96
     - 1.83
     - 2.60
     - 1.93
     - 1.07
     - 1.39
     - 13.5 mW
   * - ff_cold (1.32 V, -40 C)
     - 4.09
     - 2.04
     - 3.01
     - 2.03
     - 1.12
     - 1.44
     - 17.7 mW
   * - ff_hot (1.32 V, 85 C)
     - 4.09
     - 2.07
     - 3.17
     - 2.12
     - 1.13
     - 1.45
     - 18.1 mW

The bank's figure counts the currents it feeds to the blocks' reference diodes. The LO reaches
the switch gates at 213 to 265 mV peak differential over the corners (239 mV at tt), and the IF
common mode sits at 0.80 V (ss_cold) to 1.05 V (ff_hot). Supply power is 0.11 mW above the
design before power-down at tt (15.59 mW). The power-down devices draw nothing with en high: the
lower iref level that the pin's headroom needs (design review, case D3) moves every mirror copy
about 0.7 % up, to its design value (the LNA 4.00 mA against 3.97 mA before).

Power-down
----------

With en low the bias bank turns every block off. Two PMOS switches in the bank open vdd_sw, the
rail that tops every resistive level feed (the LO balun's gate level, the mixer's LO gate divider,
the RF balun's gate feeds and the bank's start resistor), and vdd_if, the rail of the mixer's
loads. Every mirror gate of the bank and every output line that carries a block's mirror diode
is pulled to the rail that turns its devices off, three NMOS switches open the copy paths that
would leak from vdd at ff_hot, and iref sinks whatever still reaches it. The IF outputs then sit
near vss, held by the next stage's load. en needs no sequence against the supply or the
reference.

The power_down bench runs the whole chain with the LO and RF sources at rest behind 50 ohm. en
is low from the operating point and rises at 2 us with a 100 ps edge. The reference comes from a
PMOS mirror on a supply of its own, which en switches off, so the vdd pin carries the IP's
current alone. Off current is the vdd pin's current averaged over the 0.5 us before the edge.
Wake-up ends when every block's current is within 5 % of its final value (the LNA, both
references, the mixer's tail, both baluns' load drops and the vdd pin) and the IF common mode
within 10 mV. The LNA's bias loop leaves its own off state through its start-up devices at every
corner. The LNA and the IF common mode, which follows the mixer's tail and bleed, come in last,
within 20 ns of each other.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - off current (uA), rows off_current and off_current_typ
     - at most 10, and 1 at tt
     - 0.129
     - 0.339
     - 0.002
     - 0.061
     - 7.96
   * - largest gate distance from its off rail (mV), row off_gates
     - at most 50
     - 0.12
     - 0.18
     - 0.01
     - 0.21
     - 10.9
   * - wake-up (us), row wake_up
     - at most 5
     - 1.42
     - 1.26
     - 2.02
     - 1.47
     - 1.16
   * - iref under vdd with en high (mV), row reference_headroom
     - at least 100
     - 477
     - 299
     - 155
     - 630
     - 795
   * - drop over the vdd_if switch with en high (mV)
     -
     - 3.6
     - 4.9
     - 3.9
     - 2.4
     - 3.0
   * - drop over the vdd_sw switch with en high (mV)
     -
     - 0.85
     - 0.99
     - 0.63
     - 0.64
     - 1.01

At ff_hot the off current is leakage, mostly the vdd_if switch (about 2 uA), the LNA's M1 under
its M2, whose gate is at vdd (1.0 uA), and the LO balun's tail (0.9 uA); the bank's copies for the I/Q mode add about 1.1 uA. The largest gate
distance there is vdd_if itself, which the leakage lifts through the IF load. The wake-up's
supply current overshoots to about 21 mA at ff_cold for a few hundred ns before it settles at
13.6 mA.

.. figure:: plots/wake_up.png

   vdd current and IF common mode from en rising, LO and RF at rest, five corners (bench
   power_down).

I/Q mode
--------

nemix_iq is a second top with an I and a Q channel, since a reader can't choose the phase of the
tag's backscatter against its LO. lo2_in takes the LO at 2 f_LO into the same LO balun, which
clocks the divider. One RF balun drives both mixers, each with its own coupling MIMs, and the
bias bank feeds the second mixer and the divider from five more outputs, which nemix leaves
open. The I/Q core (the RF balun, both mixers and their MIMs) and the divider are schematics with
estimated wire loads, and the LO balun is extracted.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - lo2_in
     - input
     - LO at 2 f_LO (4.8 to 5.0 GHz), 0 dBm available from 50 ohm, terminated on chip
   * - if_i_p, if_i_n, if_q_p, if_q_n
     - output
     - two differential IFs, each output specified into 10 kohm in parallel with 0.5 pF; the Q IF
       leads the I IF by 90 degrees for RF above the LO
   * - vdd, vss, iref, rf_in, en
     -
     - as nemix's

The divider has three stages.

- A tailed clock amplifier (1.8 mA, 390 ohm loads) takes the LO balun's outputs at their DC
  level and passes only their difference. The LO balun's outputs differ by 1.3 to 1.7 times at
  2 f_LO, which moved the latches' edges apart by 2.3 to 4.7 degrees of quadrature error when
  they were clocked straight from it.
- Two CML D latches in a loop (master I, slave Q, 345 ohm loads). Their clock devices stand on
  vss without a tail, since a tail leaves the clock about 80 mV at ss_cold, and a diode at the
  bank's 100 uA sets their gate level through 2.6 kohm feeds, 6.4 times the diode's width. A
  latch carries about 1.3 mA at rest and more with the clock running.
- A tailed buffer (1.4 mA, 315 ohm loads) on each latch drives one quad's gates through its
  coupling MIMs.

With en low a switch under each tail opens its path, and the divider draws 0.6 uA at ff_hot.

The divider bench runs the LO balun and the divider into both quads' gate networks (the coupling
MIMs, the mixers' LO gate dividers and the switches) and steps lo2_in over -6, 0 and +6 dBm at
4.8 and 5.0 GHz after a nominal step at 0 dBm and 4.9 GHz, each step 20 ns from a 100 ps start
pulse on the master. Each line is read over the last 10 f_LO periods. A step divides when each
line holds 95 % of its AC power in harmonics of f_LO and 200 mV or more of differential
amplitude, 1.6 times the switches' window. The quadrature error is the phase by which Q trails I
at the quads' gates, less 90 degrees.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - every step divides, row divider_range
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - least amplitude at a quad's gates over the steps (mV)
     - at least 200
     - 307
     - 214
     - 294
     - 358
     - 297
   * - largest quadrature error over the steps (deg), row divider_quadrature
     - at most 3
     - 0.66
     - 0.70
     - 1.33
     - 1.65
     - 0.67
   * - quadrature error at 0 dBm and 4.9 GHz (deg)
     -
     - 0.63
     - 0.66
     - 0.17
     - 0.13
     - 0.64

The least amplitude comes at -6 dBm and 5.0 GHz, and the largest error at +6 dBm, where the LO
balun's differential output carries a second harmonic of 2 f_LO that moves the clock's edges
unequally. Over 20 mismatch samples of the nominal step at tt (row iq_quadrature_mismatch, at
most 5 degrees) the error ranges from -0.43 to 1.79 degrees, with a sigma of 0.61 degrees. These
figures come from the divider bench, whose bank lines are ideal 100 uA sources and whose quads
have ideal current sinks in place of the RF pairs, so only the LO balun, the divider and the
quads' gate networks carry mismatch there. The whole I/Q top, whose bias bank and I/Q core carry
mismatch as well, spreads wider.

The iq_chain bench runs the whole I/Q top with RF at 2.46 GHz and -50 dBm available and lo2_in
at 4.9 GHz and 0 dBm, and reads both IFs at 10 MHz from one transient over the last 100 ns of
120 ns.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - I conversion gain (dB)
     - at least 15
     - 22.84
     - 19.66
     - 24.44
     - 24.73
     - 20.63
   * - Q conversion gain (dB)
     - at least 15
     - 22.82
     - 19.62
     - 24.42
     - 24.72
     - 20.61
   * - gain imbalance (dB), row iq_gain_imbalance
     - at most 0.5
     - 0.016
     - 0.039
     - 0.018
     - 0.007
     - 0.015
   * - quadrature error (deg), row iq_quadrature
     - at most 3
     - 0.57
     - 0.65
     - 0.07
     - 0.09
     - 0.64
   * - supply power (mW), row iq_supply_power at tt
     - at most 30
     - 28.5
     - 24.3
     - 23.7
     - 32.9
     - 33.6
   * - LO at the I quad's gates (mV)
     -
     - 317
     - 256
     - 285
     - 360
     - 324

The second RF pair and its wire cost each channel about 1.8 dB at ss_hot against nemix's
schematic core, and the divider gives the quads about nemix's LO. The drawn single core reads
3.0 dB under its schematic at ss_hot, so a drawn I/Q core that lost as much would read about
16.6 dB there. 25 mW at tt is the mode's aim and is not reached. The LO balun keeps its 3 mA,
since the clock amplifier needs its swing at -6 dBm.

With the I/Q core as its load the LNA reads S11 of -22.3 to -21.3 dB and a noise figure of 1.54
to 2.33 dB over the corners (bench lna_iq), within nemix's figures. With en low the I/Q top draws
0.14 uA at tt and 8.6 uA at ff_hot (bench iq_off, rows iq_off_current and iq_off_current_typ).

The record "Divider start" shows the loop starting by itself from rising bank lines and from a
supply ramp, and its behaviour with lo2_in absent.

.. figure:: plots/iq_if_tt.png

   Both differential IFs at 10 MHz at tt over the I/Q chain's window, RF 2.46 GHz at -50 dBm
   available, lo2_in 4.9 GHz at 0 dBm (bench iq_chain). The fast ripple is the LO and its
   harmonics.

Results
-------

Every row at the five corners, from the run above, typed out by ``tools/tables.py`` from its
``spec/values.csv`` with the bleed bench's values added (section Where the figures come from). "Extracted" means the extracted core and LO balun inside the chain with the
LNA and the bias bank as schematics.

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
     - 21.78
     - 18.61
     - 24.31
     - 24.02
     - 19.10
     - extracted
   * - s11 (dB)
     - at most -8
     - -21.7
     - -21.6
     - -21.3
     - -22.3
     - -21.6
     - schematic LNA, extracted load
   * - lna_nf (dB)
     - at most 4
     - 1.93
     - 2.33
     - 1.57
     - 1.54
     - 2.30
     - schematic LNA, extracted load
   * - balun_gain_imbalance (dB)
     - at most 1
     - 0.20
     - 0.32
     - 0.32
     - 0.23
     - 0.08
     - extracted
   * - balun_phase_error (deg)
     - at most 6
     - 0.00
     - 1.58
     - 1.21
     - 0.69
     - 1.06
     - extracted
   * - if_offset, sigma of 20 samples (mV)
     - at most 10
     - 3.38
     - 3.31
     - 3.49
     - 3.51
     - 3.26
     - extracted, mismatch run
   * - ip1db (dBm)
     - at least -30
     - -24.2
     - -23.1
     - -25.4
     - -24.8
     - -22.8
     - extracted
   * - supply_power (mW)
     - at most 25
     - 15.7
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
     - 95.1
     - 92.7
     - 100.6
     - 98.1
     - 95.8
     - schematic LNA, extracted load
   * - lna_startup (mA)
     - 3.6 to 4.4
     - 4.00
     - 3.93
     - 3.96
     - 4.09
     - 4.09
     - schematic LNA, extracted load
   * - model_gain, model less transistors (dB)
     - at most 1
     - 0.25
     - 0.21
     - 0.30
     - 0.29
     - 0.22
     - model against extracted
   * - dsb_nf at 100 kHz, stretch (dB)
     - at most 12
     - 11.0
     - 14.6
     - 8.9
     - 8.6
     - 13.3
     - model, an estimate
   * - iip2, stretch, 20 samples (dBm)
     - at least 30
     - 22.3 to 47.8
     -
     -
     -
     -
     - model per mismatch sample
   * - conv_gain_margin, project row (dB)
     - at least 18
     - 21.78
     - 18.61
     - 24.31
     - 24.02
     - 19.10
     - extracted
   * - balun_gain_imbalance_mismatch, 20 samples, project row (dB)
     - at most 1
     - 0.11 to 0.26
     - 0.24 to 0.39
     - 0.23 to 0.39
     - 0.14 to 0.30
     - 0.00 to 0.14
     - extracted, mismatch run
   * - balun_phase_error_mismatch, 20 samples, project row (deg)
     - at most 6
     - 0.01 to 0.62
     - 0.95 to 2.19
     - 0.54 to 1.76
     - 0.21 to 1.29
     - 0.60 to 1.61
     - extracted, mismatch run
   * - carrier_gain, project row (dB)
     - at least 15
     - 21.17
     - 18.13
     - 23.51
     - 23.33
     - 18.70
     - extracted
   * - carrier_desense, project row (dB)
     - at most 1
     - 0.61
     - 0.47
     - 0.80
     - 0.68
     - 0.40
     - extracted
   * - mixer_tail_loop, project row (deg)
     - at least 45
     - 97.4
     - 96.6
     - 99.4
     - 98.1
     - 95.2
     - extracted
   * - stack_headroom, project row (mV)
     - at least 50
     - 63.2
     - 51.1
     - 52.3
     - 60.4
     - 57.5
     - extracted
   * - bleed_ratio, 20 samples, project row
     - 0.49 to 0.61
     - 0.528 to 0.563
     - 0.525 to 0.555
     - 0.538 to 0.580
     - 0.535 to 0.577
     - 0.519 to 0.548
     - extracted, mismatch run
   * - lna_current, project row (mA)
     - 3.6 to 4.4
     - 4.00
     - 3.93
     - 3.96
     - 4.09
     - 4.09
     - schematic LNA, extracted load
   * - bias_output_resistance, least copy (kohm)
     - at least 100
     - 221
     - 179
     - 228
     - 291
     - 243
     - schematic bias
   * - bias_reference_step, larger loop (%)
     - at most 20
     - 8.8
     - 8.2
     - 9.1
     - 11.9
     - 8.7
     - schematic bias
   * - off_current, en low, project row (uA)
     - at most 10
     - 0.129
     - 0.339
     - 0.002
     - 0.061
     - 7.963
     - extracted
   * - off_current_typ, project row (uA)
     - at most 1
     - 0.129
     -
     -
     -
     -
     - extracted, tt only
   * - off_gates, worst gate from its off rail, project row (mV)
     - at most 50
     - 0.120
     - 0.179
     - 0.005
     - 0.209
     - 10.881
     - extracted
   * - wake_up, project row (us)
     - at most 5
     - 1.42
     - 1.26
     - 2.02
     - 1.47
     - 1.16
     - extracted
   * - reference_headroom, iref under vdd, project row (mV)
     - at least 100
     - 477
     - 299
     - 155
     - 630
     - 795
     - extracted

The bias bank's two uncascoded feeds, printed apart from the output-resistance row, give 35 to
101 kohm (mixer gate level) and 40 to 108 kohm per reference copy (LNA) over the corners. The
carrier rows take a -30 dBm carrier at f_LO in series with the RF source, in phase and in
quadrature with the LO source; it shifts the differential IF DC by 69 to 132 mV.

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
  bound is 0.49. Those runs predate the wider switches and RF pair, which leave the RF pair 62 mV
  at b = 0.55 at ss_hot on the extracted core, as before; the slope of 1.83 mV per 0.01 of b then
  gives about 52 mV at b = 0.49 (a hand estimate from the review of the change, not a run).
- The quad's current. A higher b leaves the quad less current to carry the RF signal, so the
  mixer compresses earlier. On the schematic core, fourteen bleed fingers (b = 0.65 at ff_cold)
  gave -26.1 dBm at ff_cold (``signoff sim signoff/nemix.toml compression --schematic``,
  2026-12-24). The upper bound is set at 0.61, below the highest ratio run, where the -30 dBm
  limit still does not bind. That run predates the switch and load change, which left the IP1dB
  at ff_cold at -24.7 dBm (against -23.7 dBm before), and it was not run again.

The row bleed_ratio holds every sample of the 20-sample mismatch run inside 0.49 to 0.61 at
every corner; in the run above the samples span 0.519 (ff_hot) to 0.580 (ss_cold).

Crossings
---------

Each block's shortest bench at the crossings that the specification's ranges allow, beyond the
locked corners, is in the document "Crossings" (``make crossings``, 2026-12-24). It ran on the
design before power-down, the drawn LO balun and the RF balun's unequal loads, and was not run
again. Every figure held there:
the chain gave 18.4 dB or more (ss with bcs MIM at 85 C), the mixer's tail loop 98 degrees, and
the least margin was 52.5 mV. At ff, 1.08 V, 85 C the switches driven by lo_n were the least
(54.7 mV on the LO crest). On the locked corners the drawn LO balun costs the chain 0.22 dB at
ss_hot, and the least margin at ss_hot is now 51.1 mV (design review, case D1). The balun bench
alone at the five crossings on the changed RF balun (development run, 2026-12-25) gave 0.19 to
0.34 dB of gain imbalance and 1.44 degrees of phase error at most.

Layout
------

Two blocks are drawn, each by a short script from kit PCells (README, section Layout, for their
floorplans and matching). Each is signed off alone by its own configuration, with DRC, LVS, a
capacitance extraction and a LEF abstract that signoff's lef check judges.

.. list-table::
   :header-rows: 1

   * - Block
     - Size
     - Extracted wiring
     - Configuration
   * - nemix_core
     - 201.5 um by 156.1 um
     - 822 fF
     - ``signoff/core.toml``
   * - lo_balun
     - 122.4 um by 147.0 um
     - 370 fF
     - ``signoff/lo_balun.toml``

In nemix_core the RF pair and the switch quad are common-centroid, the loads and the bleed
sources interleaved, and dummies stand at every edge. The LO nets run on lanes of their own at the
top of the channel, 2 um clear of the rest. The RF balun's outputs share one span of the channel
and carry 54.3 fF and 54.1 fF of wiring. 57.8 fF and 55.7 fF of the wiring sit on the mixer's
RF pair drain nodes. With the devices' own capacitance the node's pole lies at 7.75 to 8.44 GHz
rather than above 4 f_LO (9.8 GHz), and costs 0.26 to 0.33 dB at f_LO (``signoff sim
signoff/nemix.toml drain_node`` on this design, 2026-12-25, record "RF pair drain node"). That
row is on the pending list as out of reach.

In lo_balun the pair is common-centroid and the loads interleaved, with the tail beside its
diode. 67 fF and 66 fF of its wiring sit on outp and outn, where the schematic estimated 10 fF,
and the LO at the switch gates is about 7 % lower than with the schematic block (239 mV at tt
in the run above, 256 mV in a development run with the schematic block). The locked row lo_balun_phase_error holds at every corner (bench lo_drive, 0.5 to
2.1 degrees, the most at ff_cold); the gain imbalance between its outputs at the switch gates is
1.6 to 2.1 dB and has no row.

.. figure:: plots/core_layout.png

   nemix_core as drawn by ``layout/core.py``, 201.5 um by 156.1 um.

.. figure:: plots/lo_balun_layout.png

   lo_balun as drawn by ``layout/lo_balun.py``, 122.4 um by 147.0 um.

Views
-----

.. list-table::
   :header-rows: 1

   * - View
     - Where
     - Made by
   * - SPICE
     - ``cells/*.sp``, top ``cells/nemix.sp``
     - written by hand
   * - GDS of nemix_core and lo_balun
     - ``build/gds/``
     - ``make layout``, from kit PCells by ``layout/core.py`` and ``layout/lo_balun.py``
   * - LEF abstracts of nemix_core and lo_balun
     - ``build/lef/``
     - ``make lef``, Magic's ``lef write -hide`` on the GDS
   * - Extracted netlists
     - ``build/extracted/``
     - ``signoff extract``
   * - Verilog-A model
     - ``model/nemix.va``, ``build/model/nemix.osdi``
     - written by hand, compiled by ``make model``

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
extracted core, driven at the core's RF port at two RF levels and at 0 and -6 dBm LO with a
50 MHz IF (a1, a3 from the gain from gates to IF, vlo_k from how that gain follows the LO, ios,
vcm); an AC and .noise run of the core with the LO still (rout, cout and the mixer's IF noise,
referred to the input through the chain's gain); and a transient with one switch's gate stepped
with the LO running, which weights that noise (section Noise). It then runs the model and the
transistor chain in one deck at -50 dBm RF and 0 dBm LO. The model bench's figures do not depend
on a2, which it takes from the IF DC shift between the two RF levels; the IIP2 runs read a2 from
a two-tone beat (section Second-order term).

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
     - 45.1
     - 43.7
     - 46.8
     - 46.8
     - 43.7
   * - a_lna (V/V)
     - 4.93
     - 4.81
     - 4.48
     - 4.63
     - 4.90
   * - a_balun (V/V)
     - 1.211
     - 1.125
     - 1.400
     - 1.296
     - 1.121
   * - a1 (mA/V)
     - 12.04
     - 10.75
     - 12.13
     - 13.15
     - 11.85
   * - a3 (mA/V^3)
     - -128
     - -103
     - -151
     - -156
     - -105
   * - a2, step reading (mA/V^2)
     - -0.039
     - -0.032
     - -0.022
     - -0.052
     - -0.037
   * - ios (uA)
     - 2.78
     - 1.99
     - 3.16
     - 3.61
     - 2.27
   * - vlo_k (mV)
     - 182
     - 221
     - 125
     - 143
     - 228
   * - rout (ohm)
     - 358
     - 336
     - 408
     - 390
     - 322
   * - cout (fF)
     - 134
     - 135
     - 136
     - 134
     - 133
   * - vcm (V)
     - 0.956
     - 0.858
     - 0.834
     - 1.057
     - 1.080
   * - sn (nV^2/Hz)
     - 0.60
     - 0.97
     - 0.43
     - 0.43
     - 0.87
   * - kn (uV^2)
     - 0.15
     - 0.39
     - 0.08
     - 0.07
     - 0.27

.. list-table::
   :header-rows: 1

   * - Corner
     - transistors (dB)
     - model (dB)
     - model less transistors (dB)
   * - tt
     - 21.78
     - 22.03
     - 0.25
   * - ss_hot
     - 18.61
     - 18.82
     - 0.21
   * - ss_cold
     - 24.31
     - 24.61
     - 0.30
   * - ff_cold
     - 24.02
     - 24.31
     - 0.29
   * - ff_hot
     - 19.10
     - 19.32
     - 0.22

The model reads 0.2 to 0.3 dB high at every corner. The cause was not traced: the front end's
gain comes from an AC run of the whole chain and the mixer's from a transient of the core driven
from 50 ohm, and the two meet at the mixer gates.

Noise
~~~~~

The DSB noise figure at 100 kHz is an estimate: ngspice has no periodic noise analysis. The bench
runs .noise on the model with the LO input held at ten times vlo_k, where the commutation is a
fixed gain, and the 50 ohm source at 290 K. The mixer's share comes from a .noise run of the core
with the LO still, where the quad sits balanced. That run lists each device's part of the IF
noise, and the bench weights the parts of the core as follows.

- The switches and their gate feeds pass a slow gate voltage by their transfer with the LO
  running, not at balance. The bench measures the ratio r of the two at each corner: a series
  source in one switch's gate (in a copy of the netlist) steps by 10 mV in a transient with the
  LO running, and the IF DC shift over the step, against the mean of the segments on either
  side, is compared with the AC gain from the same source at balance. Their parts are scaled by
  r squared. r is 0.55 at tt and 0.47 to 0.61 over the corners.
- The RF pair's and bleed sources' noise cancels at balance and is removed. A running quad
  passes their white part. For a tanh pair the mean square of the commutation is 1 - r, and at
  balance half of a drain's current reaches each side in phase, so their part of one IF side
  alone, at 10 MHz where it is white, is added 4 (1 - r) times.
- Every other part is kept as it is.

The estimate assumes the tanh pair behind both weights and ignores the drain node's filtering of
the noise folded from the LO's third and higher harmonics. At 100 kHz the switches made 98 % of
the still-LO IF noise in the CI run of commit 0c13510 (not read again in the run above). The result is under the stretch row's 12 dB at tt, ss_cold and ff_cold and
over it at ss_hot and ff_hot (table above).

Second-order term
~~~~~~~~~~~~~~~~~

The model_iip2 bench gives the model each mismatch sample's a2, and the model prints the two-tone
IIP2 of the stretch row (two tones 1 MHz apart at -30 dBm each). a2 comes from two RF tones of
40 mV EMF at f_LO + 50 MHz and f_LO + 60 MHz on the core with the LO running: after 130 ns, five
time constants of the RF gate feeds, the IF beat at 10 MHz over the gates' two tones and one IF
side's impedance is a2. The bench prints the older reading from the IF DC step beside it. Over
the 20 samples at tt the beat gives a mean of -0.112 mA/V^2 (sigma 0.085) and the step
-0.043 mA/V^2 (sigma 0.132). The record "Second-order term of the core" separates the causes of
the systematic part: most of it was LO coupled into the RF path of the drawn core, which the
channel's own LO lanes cut from -0.33 to about -0.1 mA/V^2 at tt. The 200-sample record of the
model's IIP2 (``make records-iip2``) predates these changes and was not run again; with the beat
a sample costs about 290 CPU-s, about 16 CPU-hours for 200.

Records on the model
--------------------

``make records`` runs the model alone at each corner with the run's parameters, outside CI, and
writes the document "Model records" with its tables: the conversion gain against IF from
100 kHz to 20 MHz, the 1 dB compression point over -60 to -3 dBm, and IIP3 from two tones at
three levels. ``make records-iip2`` runs the model_iip2 bench over 200 mismatch samples at tt and
writes the document "Model IIP2 over mismatch samples".

- The model's gain is flat from 100 kHz to 20 MHz within 0.01 dB: its one IF pole, rout beside
  the next stage's 10 kohm with cout and 0.5 pF, lies near 800 MHz.
- Its 1 dB compression point lies 0.2 to 0.5 dB above the transistors' (row ip1db): -23.8 against
  -24.2 dBm at tt, -22.6 against -23.1 at ss_hot, -25.3 against -25.4 at ss_cold, -24.6 against
  -24.8 at ff_cold and -22.3 against -22.8 at ff_hot. The model's compression is a3 alone.
- Its IIP3 from two tones at -40 dBm is -14.1 dBm at tt and -15.4 to -12.4 dBm over the corners,
  about 10 dB above its 1 dB point, as a pure third-order term gives. The front end's own
  third-order term is not in the model.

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
