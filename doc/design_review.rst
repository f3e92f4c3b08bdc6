Design review
=============

The plan was reviewed before any design work by readers who had no part in it and were given
only the requirements and the plan. They worked concrete cases by hand and reported only faults
that they could show. A second reading of the plan added case S1, and a review of the first cut added the F cases. The table keeps each case, the
fix that went into the plan or the design, and the test or run that covers it. Where no run
covers a case yet, the table says so and the case is on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A tailed balun pair with its gate fed from a PMOS source has about 50 mV left for the feed
       at ss_cold, so the tail leaves saturation and the balun and gain rows fail there.
     - blocking
     - Balun gates biased from vdd through poly resistors over a single tail device. Every bias
       output is checked against its own load node.
     - balun and chain benches at ss_cold; the row stack_headroom (least VDS - VDSAT of every
       tail, pair, switch, cascode, bleed and bias device at ss_cold), with every device's
       margin in the chain bench's log at each corner
   * - R2
     - At ff_cold with b = 0.6 the RF current of one side exceeds what is left to the quad, which
       runs dry on each trough and compresses early.
     - blocking
     - b bounded by headroom at ss_cold and by 1.3 times the peak RF current at ff_cold; b = 0.4.
     - compression bench at ff_cold and ss_cold; the bleed ratio section of the datasheet
   * - R3
     - A noise figure read against a source resistor at the corner temperature is 0.5 dB off at
       85 C and -40 C.
     - misjudges a row
     - The bench source resistor is noiseless and the measurement adds the source noise at 290 K.
     - ``test_noise_figure_of_a_matched_pad_at_85_c`` (reads 3.49 dB)
   * - R4
     - A compression sweep that ends at -20 dBm does not bracket the point at ss_hot.
     - blocking
     - The RF level steps up to -10 dBm, the point is interpolated between the bracketing levels,
       and the run fails when none bracket it.
     - compression bench at ss_hot; ``test_a_curve_that_never_compresses_fails`` and
       ``test_compression_point_of_a_soft_curve``
   * - R5
     - The CPU budget did not add up to what CI can run.
     - wastes CI time
     - One stepped compression transient per corner, faults kept off the long benches, windows
       set from the measured cost per simulated ns.
     - the CPU table in the README
   * - R6
     - Long bleed devices load the RF pair drains and cost gain at ss_hot.
     - minor
     - Shortest L that gives gm/ID of 6 or less, drain node under 60 fF.
     - chain at ss_hot. Not met yet: the schematic estimate is about 108 fF, with its pole near
       10.4 GHz, and the extracted value waits for the layout (pending)
   * - R7
     - A configuration of kind models runs no DRC, LVS or extraction, so a drawn core would pass
       with layout errors.
     - blocking, for the layout
     - The drawn core gets its own configuration of kind analog.
     - not yet: the core is not drawn (pending)
   * - R8
     - A second-order term ahead of a symmetric commutation never reaches the IF, so the model
       would print an unbounded IIP2.
     - stretch row meaningless
     - The IF-referred second-order coefficient is applied after the commutation.
     - not yet: the model is not built (pending)
   * - R9
     - A diode replica at the wrong VDS biases M1 20 to 40 % low at ss_cold.
     - minor
     - The replica sits under a copy of the cascode device.
     - the rows lna_current (3.6 to 4.4 mA at every corner) and lna_startup, since the replica
       loop this fix needs has a second, off state
   * - R10
     - The planned crossings never set the MIM corner against the MOS corner.
     - minor
     - Crossings of ss with bcs MIM and ff with wcs MIM at both temperatures, plus two more.
     - not yet: the crossing runs have not been made (pending)
   * - R11
     - The balun tail capacitance budget of 32 fF could not be reached, and the phase error
       expression left out Cgd and gmb.
     - minor
     - Ct budgeted at about 75 fF and judged by w (Ct - 2 Cgd) / (gm + gmb).
     - balun bench at every corner
   * - S1
     - A bias block of plain mirrors has no room left for a cascode at 0.95 V, so the cascode
       mirror bank never ships, and no row would notice.
     - blocks a required block
     - Wide-swing cascode mirrors for every output. The mixer RF gate level comes from a poly
       resistor from vdd whose drop is set by a cascoded NMOS sink.
     - the row bias_output_resistance (at least 100 kohm on every output at every corner) and
       the row stack_headroom
   * - F3
     - At ss_cold the chain's operating point converged only through ngspice's transient
       fallback in six benches, and the AC benches were linearised about that point.
     - misjudges the AC rows
     - A 320 kohm rhigh from the LNA replica drain node to ground pulls that node down in the
       off state and gives the operating-point search a way out of it. The start-up stack stays.
     - the logs of chain, lna, lna_stability, lna_loop, balun, offset and startup at all five
       corners (no transient fallback), and the row lna_startup
   * - F4
     - The LNA replica bias loop's stability was shown only in a development run.
     - a required row
     - The lna_loop bench opens the loop at the replica drain node inside the chain. A 1 kohm
       rppd under the bias bypass adds a zero near 40 MHz.
     - locked row lna_bias_loop at every corner; ``test_two_node_loop_opened_in_ngspice``
   * - F7
     - The 23 nH drain coil was loaded by 54 ohm (tank Q about 0.15), beyond a realistic spiral.
     - minor
     - An 8 nH coil tuned by a 0.35 pF MIM, and a 58 ohm tank resistor that makes up the coil
       loss.
     - the rows conv_gain (still short of 15 dB at ff_hot through the mixer), s11, lna_nf and
       lna_stability at every corner
   * - F10
     - The one-finger LNA replica gave the LNA current about 5 % sigma, so some parts left the
       10 % window of lna_current.
     - minor
     - A four-finger replica fed 387.5 uA by the bias bank.
     - the row lna_current, and the chain at tt with 20 samples
