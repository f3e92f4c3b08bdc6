Design review
=============

The plan was reviewed before any design work by readers who had no part in it and were given
only the requirements and the plan. They worked concrete cases by hand and reported only faults
that they could show. A second reading of the plan added case S1, and a review of the
first cut added the F cases. The table keeps each case, the fix that went into the plan or the
design, and the test or run that covers it. Where no run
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
     - b bounded by headroom and by the quad's current. The plan had b = 0.4, the first cut 0.5,
       and the repaired mixer uses 0.53 (see F8 and F9).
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
     - the drain_node bench at every corner on the extracted core and the record "RF pair drain
       node". The devices alone hold about 111 fF, so the 60 fF budget is out of reach (pending);
       the pole sits at 9.3 to 10.2 GHz against 4 f_LO at 9.8 GHz
   * - R7
     - A configuration of kind models runs no DRC, LVS or extraction, so a drawn core would pass
       with layout errors.
     - blocking, for the layout
     - The drawn core gets its own configuration of kind analog.
     - signoff/core.toml in CI: DRC, LVS, extraction and the planted open switch gate
   * - R8
     - A second-order term ahead of a symmetric commutation never reaches the IF, so the model
       would print an unbounded IIP2.
     - stretch row meaningless
     - The IF-referred second-order coefficient is applied after the commutation.
     - the model_iip2 bench, whose samples give finite and different figures, and the model
       test with a known coefficient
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
     - the document "Crossings" (``make crossings``)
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
   * - F1
     - At ff, 1.32 V, 85 C with bcs resistors and wcs MIM the chain gave 14.4 dB. Both mixer gate
       levels hung from vdd, so the tail took every spare volt, its copy went into triode and the
       tail ran 27 % high, which put the switches into triode.
     - blocking
     - The RF gate level comes from a narrow copy of an RF pair finger, which puts the tail one
       VDSAT plus about 60 mV up at every corner. The LO gate level divides the span from that
       level to vdd, so the supply above 1.08 V goes to the switches.
     - locked corner ff_hot in the rows conv_gain and function_typ; the row stack_headroom at
       every corner, once the tail copy's drain was lifted (F12)
   * - F2
     - The rsil level shifts of the bias bank follow neither VDSAT nor the corners, and its
       reference cascodes went into triode when hot.
     - misjudged stack_headroom
     - NMOS side: a source follower drives the mirror gates. PMOS side: the mirror gates sit a
       separately fed resistor drop above the cascode's drain, since a PMOS follower leaves no room
       at ss_cold. Narrow diodes set both cascode levels.
     - the row stack_headroom at every corner, and the bias bench's reference step (row
       bias_reference_step). The LNA's bias output was still short at ss_hot (F12).
   * - F3
     - At ss_cold the chain's operating point converged only through ngspice's transient
       fallback in six benches, and the AC benches were linearised about that point.
     - misjudges the AC rows
     - A 320 kohm rhigh from the LNA replica drain node to ground pulls that node down in the
       off state and gives the operating-point search a way out of it. The start-up stack stays.
     - the logs of chain, lna, lna_stability, lna_loop, balun, offset and startup at all five
       corners (no transient fallback; one mismatch sample at ss_cold needed the rshunt option),
       the headroom and bleed benches, which fail on a fallback, and the row lna_startup
   * - F5
     - The LO reached the switch gates at about 0.32 V peak differential, so the quad switched
       softly and the mixer gave 6.6 dB from its gates.
     - costs gain
     - The chain bench prints the LO amplitude at the switch gates (lo_amplitude_mv) and the
       mixer's gain from its gates (mixer_gain_db). Loads of 145 ohm in the LO balun gave 23 %
       more LO but only 0.3 to 0.6 dB of gain, and took the switch margin at ff_cold to 40 mV, so
       the drive stays.
     - the chain bench's printout at every corner
   * - F6
     - The crossings were run on three development benches only.
     - required before the corners close
     - Each block's shortest bench runs at five crossings by ``make crossings``.
     - doc/crossings.rst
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
     - the rows conv_gain, s11, lna_nf and
       lna_stability at every corner
   * - F8
     - Switch and RF pair margins were read with the LO stopped; with the LO running the switch
       on the crest loses its VDS, and the bleed bounds left no b.
     - misjudged stack_headroom and the bleed ratio
     - Every device is judged as the least margin over the chain's window with the LO running. The bounds were derived again from runs at b = 0.44, 0.49, 0.54 and 0.61.
     - the row stack_headroom (headroom bench), which also found the LO balun's driven device in
       triode on the LO crest (F12); the datasheet's bleed section
   * - F9
     - The bleed ratio is a difference of mismatched currents with a sigma of about 0.016.
     - misjudged the bleed window
     - The mixer's tail and bleed diodes take 400 uA each from four bias copies, so their area
       is four times larger. The sigma is now 0.011 at tt with b = 0.52, inside 0.47 to 0.61
       at 3 sigma.
     - the row bleed_ratio on every sample of the mismatch run at every corner
   * - F10
     - The one-finger LNA replica gave the LNA current about 5 % sigma, so some parts left the
       10 % window of lna_current.
     - minor
     - A four-finger replica fed 387.5 uA by the bias bank.
     - the row lna_current, and the chain at tt with 20 samples
   * - F11
     - ``make chain`` exited 2 on a clean clone, since stack_headroom failed at tt.
     - the main command fails
     - The chain bench no longer prints the headroom, which has its own bench.
     - ``make chain`` and ``make test`` on a clean clone
   * - F12
     - Read over the LO window, three devices stayed in triode: the LO balun's driven device on
       every LO crest (-61 to -160 mV), the mixer's tail copy when hot (-114 mV at ff_hot, the tail
       6 % high) and the cascode of the LNA's bias feed at ss_hot (-28 mV).
     - misjudged stack_headroom
     - LO balun: a MIM divider to the driven gate, a 60-finger pair, a tail at gm/ID 9 and a gate
       level from a diode's VGS plus a poly drop (revised in F13). Mixer: the mirror gates hang 0.3 V under
       the copy's drain (11 kohm, a one-finger sink, 0.6 pF across), the RF gate level diode is
       1.15 um and the LO divider 0.845. Bias: the LNA feed is one PMOS copy with no cascode.
     - the row stack_headroom at every corner on the extracted core (record "Stack headroom,
       attempt 4"); the rows conv_gain, lna_bias_loop and lna_current; the bias bench
       prints the LNA feed's output resistance apart
   * - F13
     - At the crossing ff, 1.08 V, 85 C the LO balun's driven device kept 34 mV on the crest: its
       level followed vdd more than the threshold, and at low supply with a low threshold the
       crest had too little room.
     - misses a row at a crossing
     - The level is a narrow diode's VGS plus a drop at 0.55 of its feed, which follows two thirds
       of the threshold. The mixer's switches then kept 46 mV at that crossing (F14).
     - the crossings table; the row stack_headroom at the five corners
   * - F14
     - At ff, 1.08 V, 85 C the switches driven by lo_n kept 46.4 mV on the LO crest. The LO
       balun's driven output swings 1.1 to 1.4 dB more than the other, and the LO level took too
       little of the threshold to keep the switches clear at ff and the RF pair clear at ss.
     - misses a row at a crossing
     - The LO divider is 0.815 of the span instead of 0.845. A MIM from the LO balun's driven gate
       to its tail balanced the two outputs but cost the RF pair 23 mV at ss_hot, and was taken
       out.
     - record "Crossing at ff, 1.08 V, 85 C"; the crossings table; the row stack_headroom at the
       five corners
   * - M1
     - The model's DSB noise figure at 100 kHz reads 18 to 22 dB over the corners, against the
       12 dB stretch row: the switches' flicker noise dominates at that IF.
     - stretch row, estimate
     - None. The estimate holds the quad at its balanced state all the time. A development noise
       run of the model bench's output deck at ss_hot (not kept) put 98.5 % of the IF noise at
       100 kHz and 76 % at 10 MHz in the switches, while the RF pair's and the bleed sources'
       white noise cancels between the two switches of each side. With about 0.25 V of
       differential LO at the switch gates the quad is only just switched: the time average of
       the switches' slow-noise transfer, 2 I / (pi A) with 0.47 mA a side, is 1.2 mS against
       1.6 mS at balance, so the estimate overstates their flicker by about 3 dB and the
       row stays out of reach. A larger LO swing at the gates is what would close it, and the
       switches' crest margin at 1.08 V (F14) holds the swing where it is.
     - the model bench's dsb_nf_db at every corner (printed, gates nothing)

   * - M2
     - The model's IIP2 averages 23.7 dBm over 200 mismatch samples at tt against the +30 dBm
       stretch row, and 12 samples reach it. The second-order term has a mean of -0.24 mA/V^2,
       close to the nominal core's, and a sigma of 0.091 mA/V^2, so a systematic term sets the
       mean.
     - stretch row
     - The term was read from a two-tone beat after five gate-feed time constants, which moved
       the nominal term at tt from -0.24 (step) to -0.33 mA/V^2, so settling was not its cause.
       Runs that separate the drawn core from the LO balun put it in LO coupled into the RF path
       of the drawn core (case Q5). The channel now keeps the LO nets on lanes of their own, and
       CI's 20 samples give 22.0 to 46.6 dBm, mean 30.6 dBm, 9 of them at +30 dBm or more.
     - the model_iip2 bench (row iip2, printed, gates nothing), the record "Second-order term of
       the core" and ``make records-iip2``
   * - B1
     - At ss_hot the RF balun read 0.90 dB nominally and 1.02 dB in mismatch sample 8.
     - misses a row under mismatch
     - Reference-side load 9 % longer, and output tracks of one span.
     - rows balun_gain_imbalance_mismatch and balun_phase_error_mismatch at five corners

Review of the commutation change
--------------------------------

The design after the corner fixes was read again and run at conditions outside the lock (cases
Q1 to Q6). The plan for a harder-switching quad (record "Commutation plan") was then given, with
the specification and the project, to one reader who had no part in it. The reader ran twelve
transients and five AC runs on the planned cells with the extracted core (cases P1 to P10). Each
finding was checked against a run or the netlist, and the plan was fixed before the design
changed. No requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Q1
     - The quad switched softly: 241 to 332 mV of LO at the gates against a window of about
       +-143 mV at gm/ID 14, so the mixer gave 3.2 to 7.9 dB from its gates and the chain kept
       1.15 dB over the conversion gain row at ss_hot.
     - erodes the main row's margin
     - Switches twice as wide (gm/ID 16 to 20 at the crossing), RF pair of twelve fingers, 500 ohm
       mixer loads, LO divider at 0.68, RF balun loads of 250 ohm. The chain gives 18.8 dB at
       ss_hot on the extracted core.
     - project row conv_gain_margin (at least 18 dB at every corner); the chain bench's
       lo_amplitude_mv and mixer_gain_db at every corner; the crossings table (at least 17 dB)
   * - Q2
     - With a -30 dBm carrier at f_LO the chain read 16.87 dB at tt and 14.08 dB at ss_hot.
     - fails the main figure in reader use
     - Those figures were read 20 ns after the carrier started, while the LNA's bias settles over
       about 400 ns (P1). Settled, the carrier costs 0.3 to 0.7 dB. The carrier bench settles
       200 ns.
     - bench chain_carrier; project rows carrier_gain and carrier_desense at every corner
   * - Q3
     - The DSB noise estimate held the quad at balance and overstated the switches' flicker by
       5.3 to 6.7 dB; it also dropped the drain white noise that a running quad passes.
     - misjudges a stretch row
     - Each core part of the .noise result is weighted by the switches' running-LO transfer,
       measured per corner with a series step at one switch gate; the RF pair's and bleed
       sources' white noise is added through the running quad (datasheet, section Noise).
     - the model bench's dsb_nf_db and switch_transfer_ratio at every corner;
       ``test_weighted_noise_known_answer``
   * - Q4
     - The mixer's tail-mirror loop had no stability row.
     - a required row was missing
     - The mixer_tail_loop bench opens the loop at the mirror gate inside the chain by two current
       injections. It reads about 18 degrees under a break that keeps the gate load, so it errs
       on the safe side.
     - project row mixer_tail_loop at every corner; the crossings table
   * - Q5
     - The IIP2 run read the IF DC 10 ns after each RF level step, against gate feeds that settle
       with about 26 ns.
     - may misjudge a stretch row
     - a2 comes from a two-tone beat read after 130 ns. The systematic term stayed (-0.33 mA/V^2
       at tt); runs that separate the causes put 0.31 of it in LO coupled into the RF path of the
       drawn core. The LO nets now run on their own lanes: the nominal term at tt went to
       -0.078 mA/V^2, and to -0.107 mA/V^2 with the wider switches, of which about 0.07 is LO
       still coupled (mix_lo_p to mix_rf_n). Over CI's 20 samples the beat reads a mean of
       -0.122 mA/V^2 and the step -0.092 mA/V^2; the IIP2 stretch row is still missed.
     - record "Second-order term of the core"; the model_iip2 bench, which prints both readings;
       ``make records-iip2``
   * - Q6
     - The README and the datasheet gave tables from a run made before the last three changes.
     - documents disagree with the design
     - Both take their tables from one signoff run of the final design and name it.
     - README and datasheet
   * - P1
     - The plan's 2.6 dB carrier loss was the measurement: with a 20 ns settle the IF DC and the
       LNA bias were still moving in the window. Read after 140 ns or more, the loss is about
       0.5 dB at ss_hot and 0.8 dB at ss_cold, and the plan's three attempts on the front end's
       linearity were aimed at a loss the circuit does not have.
     - blocking, for the plan's carrier work
     - The carrier runs settle 200 ns (0.05 dB from a 520 ns run at ss_hot); no linearity
       attempt was made.
     - bench chain_carrier; rows carrier_gain and carrier_desense
   * - P2
     - With the carrier in quadrature with the LO at the switches, the RF pair keeps 25 to 35 mV
       at the LO crossing at ss_hot and ss_cold, and 42 to 47 mV in phase.
     - a stack margin under 50 mV in reader use
     - None in the stack. The RF pair is in triode for part of each LO period only with the
       carrier; its effect on the function is what the carrier rows hold (0.3 to 0.7 dB). P4
       shows that the divider cannot give both devices 50 mV at ss_cold with the carrier.
     - rows carrier_gain and carrier_desense; the reader's runs (not kept). Listed in the
       README's weak points
   * - P3
     - With the carrier in phase, its IF DC (up to 149 mV differential at ff_cold) takes half its
       value off one side's switches, which keep 40 to 45 mV on the crest.
     - as P2
     - As P2. The 500 ohm loads (not the planned 540) leave the switches 10 mV more.
     - as P2
   * - P4
     - With the carrier, the RF pair at ss_cold needs 25 mV more and the switches can give 6.5 mV,
       so no divider setting meets 50 mV; the bleed window would need b near 0.66.
     - as P2
     - None. The stack row stays as written (LO running, no carrier).
     - as P2
   * - P5
     - The planned design put the switches at 34 mV on the crest at the crossing ff, 1.08 V,
       85 C (extracted core), reopening case F14.
     - misses a row at a crossing
     - Loads of 500 ohm instead of 540 and the LO balun's loads kept at 118 ohm; the gain comes
       back from 250 ohm RF balun loads. The least margin at that crossing is 54.7 mV.
     - the crossings table (headroom at least 50 mV, gain at least 17 dB)
   * - P6
     - The carrier's phases are set at the sources, while its worst effect lies where it is in
       phase or in quadrature with the LO at the switches, 105 to 126 degrees from the sources at
       ss_hot and ss_cold.
     - may misjudge the carrier rows by about 0.1 dB
     - The bench keeps the rows' phases at the sources. On the design before the change, the
       reader's settled runs near the worst phases read 0.5 dB at ss_hot and 0.8 dB at ss_cold,
       against 0.43 and 0.72 dB from the bench's two phases, still under 1 dB.
     - bench chain_carrier; the reader's runs (not kept)
   * - P7
     - The plan's carrier attempts could not reach 1 dB if the loss were real.
     - wastes the recorded attempts
     - Moot after P1.
     - none needed
   * - P8
     - The wider switches and RF pair put 56.5 and 54.5 fF of wiring on the RF pair drain nodes
       and their pole at 7.7 to 8.4 GHz, 0.37 to 0.43 dB at f_LO.
     - minor
     - Stated; the row rf-drain-cap on the pending list and its record give the new figures.
     - the drain_node bench; record "RF pair drain node"
   * - P9
     - The 130 ohm LO balun loads did not raise the LO at the gates, which the doubled switch
       gates load.
     - minor
     - The LO balun keeps its 118 ohm loads. The LO at the gates is 227 to 287 mV peak
       differential on the extracted core.
     - the chain bench's lo_amplitude_mv at every corner
   * - P10
     - The plan named rows the project did not have, with no bench, settle or CPU cost.
     - minor
     - The rows conv_gain_margin, carrier_gain, carrier_desense and mixer_tail_loop are in
       signoff/nemix.toml, and their benches are in the README's CPU table.
     - signoff/nemix.toml; README, CPU cost

Review of the power-down plan
-----------------------------

The plan for power-down (record "Power-down plan") was written after a first cut of the bias
bank's switches and a development run of it on the schematic chain. It was then given, with the
specification and the first cut's schematics, to one reader who had no part in it. The reader
worked the off state and the wake-up at the five corners and at seven more (fs and sf, ff at
1.08 V, ss at 1.32 V, ss_cold with high-C capacitors), and forced the LNA's bias node through its
whole range to look for a second stable state. Cases D1 to D4 are the reader's; case I4 came from
the review of the plan for I/Q mode, which named the power-down paths first.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - I4
     - Power-down through the bias bank alone leaves three resistive feeds from vdd on: the LO
       balun's gate level (about 33 uA at tt), each mixer's LO gate divider (7.5 to 12 uA) and
       the bank's 500 kohm start resistor. About 50 uA at tt and 75 uA at ff_hot, against 1 and
       10 uA. The benches also fed iref from vdd, so a reference steered to vss would still draw
       100 uA from the supply that the row reads.
     - breaks the off-current rows by 50 times
     - Every resistive level feed, and the RF balun's gate feeds, hang from vdd_sw, which a PMOS
       switch in the bias cell opens. The power-down bench feeds iref from a reference of its own
       that en switches off. A first run then found a fourth path, the mixer's loads into the
       next stage's 10 kohm (doc "Design failures", section "Power-down"), so the loads hang from
       a switched rail vdd_if too.
     - bench power_down; project rows off_current (every corner) and off_current_typ (tt)
   * - D1
     - The NMOS series switches in the bank's copy paths had less gate drive than planned, since
       their sources sit 0.39 V up at ss_hot. xsw_bleed dropped 34.7 mV instead of about 10 mV
       and left the bleed cascodes 40.9 mV of VDS - VDSAT at ss_hot.
     - breaks stack_headroom
     - xsw_bleed 160 um, xsw_pref and xsw_pcascode 60 um. They drop 9.4, 24 and 11 mV at ss_hot.
       The least margin of the chain is 51.1 mV at ss_hot (the RF balun feed's PMOS cascode,
       2.8 mV under the design before power-down, because the lower iref shifts the reference
       by 1 %) and 52.3 mV at ss_cold.
     - project row stack_headroom at every corner
   * - D2
     - The plan's planted fault, the ib_gate line left without its pull, is not caught: the
       mixer's diode and the 100 kohm LO divider to the opened vdd_sw hold ib_gate within 11 mV.
       Single pulls on ib_rfb and pmirror_gate are caught only just.
     - the fault would not be caught
     - The planted fault leaves out the pull on the mixer's tail line instead. ib_mix then
       stands 79 mV up at tt and 96 mV at ff_hot (development runs on the schematic chain).
     - fault undriven_mixer_tail_line, which must fail off_gates
   * - D3
     - iref sat above vdd at ss: 1.16 V at ss_cold and 1.085 V at ss_hot, from the 1 um
       reference follower's VGS. No PMOS reference source on the chain's supply could feed it,
       and the ideal bench source drove it to 2.2 V during the wake-up.
     - a pin no integrator can drive (it predates power-down)
     - A 10 um follower puts iref 155 mV under vdd at ss_cold. The power-down bench's reference
       is a PMOS mirror on a supply at the level of vdd, with the compliance of a real source.
       The reference step's overshoot fell from 12.1 % to 8.8 % (ff_cold).
     - project row reference_headroom (at least 100 mV, every corner); bias_reference_step
   * - D4
     - The plan's 0.3 us for the bank was optimistic. The PMOS side waits for the NMOS reference,
       which settles only once iref has charged its 29 pF, and the balun and mixer currents come
       within 5 % at 1.5 us at ss_cold.
     - none (the wake-up still meets 5 us)
     - The plan's figures were corrected. The LNA waits for the bank.
     - project row wake_up at every corner

Checked and found sound by the reader, on the first cut: every MOS gate net of the chain sits
within 0.43 mV of its off rail at the five corners, and within the same after en falls from the
running chain. With the reference left on, iref sits at 6 to 7 mV and its 100 uA goes to vss.
The LNA's replica loop has no second stable state: with the bias node forced from 0 V upwards the
loop pushes at least 7.98 uA into it at ss_cold (7.06 uA with the three start-up devices 3 sigma
weak), at all twelve corners. Wake-up took 0.89 to 1.74 us at the five corners. With en high the
PMOS rail switches stay in triode and the supply current is lower than before at every corner.

Review of the I/Q plan
----------------------

The plan for the I/Q mode was reviewed twice. Its outline (the architecture's section "I/Q
mode") went to one reader, who worked by hand from the kit's model files and the project's
figures and gave cases I1 to I5; I4 is in the section above. The plan with a first cut of the
divider (record "I/Q mode plan") then went to a second reader, who ran the divider at the five
corners and four more (ff at 1.08 V and 85 C, ss_cold with low-R resistors, ss_hot with low-C
MIMs, ff_cold with high-C MIMs) and gave cases R1 to R6.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - I1
     - A 1 mA CML latch cannot drive a quad, whose line holds about 300 fF with its wire. A latch
       that holds gives about 186 mV at the gates, 1.1 to 1.3 dB under nemix's LO. A tailed clock
       pair under the latches leaves the clock about 80 mV at ss_cold.
     - breaks iq_gain
     - A tailed buffer at 1.4 mA on each latch's outputs drives its quad. The latches drive only
       the buffers' gates, and their clock pairs stand on vss without a tail, biased from a diode.
       The divider's stack at ss_cold is written in its cell.
     - bench divider: least swing at the quads' gates at every step and corner (row
       divider_range, 200 mV); row iq_gain
   * - I2
     - The RF balun drives two RF pairs. The second pair behind its MIM costs 1.2 to 1.8 dB at
       2.46 GHz, 14.4 to 15.0 dB a channel at ss_hot with the LO of the time.
     - breaks iq_gain at ss_hot
     - The RF balun is kept, since it is nemix's drawn cell. The I/Q core's cell writes each
       channel's budget at ss_hot: the second pair and its wire cost 1.8 dB there, and the
       divider gives the quads about nemix's LO. iq_gain reads 19.62 dB at ss_hot.
     - row iq_gain at every corner
   * - I3
     - Power adds to 26.5 to 28.9 mW at tt against the 19 mW that an earlier plan gave.
     - breaks the plan's power figure
     - A budget from the measured 15.7 mW. The LO balun keeps its 3 mA, since the clock
       amplifier needs its swing at -6 dBm; 25 mW is not reached.
     - row iq_supply_power (30 mW, tt)
   * - I5
     - The I/Q chain costs about 2 CPU-s per simulated ns. A quadrature mismatch run on it, or a
       wake-up run with the LO running, would each take longer than CI's 30-minute aim alone.
     - breaks the CI budget
     - Measured first: 1.17 CPU-s per ns at tt, 144 CPU-s a run in the CI run. The I/Q chain runs at the five corners only. The
       mismatch row reads a short LO-path deck with one step, and the start-up runs are a record
       outside CI.
     - the CI run's time; the README's CPU table
   * - R1
     - The divider bench started the master from an initial condition and read 10 to 14 ns. The
       start charged the quads' coupling MIMs through the buffers, and the gates still carried
       -123 and -213 mV of differential DC at ss_cold. Its error read 1.61 degrees against -0.04
       settled (ss_cold, +6 dBm, 5.0 GHz). Once the start was a pulse, the error still moved
       1.1 degrees between 14 and 26 ns at +6 dBm, since the clock gates' 10 kohm feeds settle
       their DC slowly.
     - a measurement error of up to 1.65 degrees against a 3 degree row
     - A 100 ps pulse of 50 uA into the master's outputs starts every divider bench and the I/Q
       chain. The clock gate feeds are 2.6 kohm, and the error now moves 0.1 degrees or less
       after 7 ns. The divider post fails a step whose error moves more than 0.2 degrees
       between its last two windows.
     - benches divider, divider_nominal and iq_chain; the post's test of a drifting step
   * - R2
     - The same initial condition in the I/Q chain would have put 0.27 dB of false imbalance
       into its window, and read its IF phases during the transient.
     - corrupts iq_gain_imbalance and iq_quadrature
     - The I/Q chain starts from the same pulse.
     - rows iq_gain_imbalance and iq_quadrature at every corner
   * - R3
     - With en low the divider leaked 7.2 uA at ff_hot through its three l = 0.5 um tails, whose
       pairs' gates sit at vdd when off. With nemix's 6.8 uA and a second mixer the I/Q top
       would draw 14 uA or more, and no row held it.
     - breaks a 10 uA off current on the I/Q top
     - A switch under each tail, driven by en (a new divider port). The divider draws 0.6 uA at
       ff_hot with en low. The tails lose 8 to 11 mV of their margin at ss.
     - bench iq_off; project rows iq_off_current (every corner) and iq_off_current_typ (tt)
   * - R4
     - The divider draws 7.9 mA at tt with its references, not 6.7 mA: a tailless latch carries
       about 1.76 mA, since its clock devices run 6.4 times the level diode and more on the crest.
       The mode comes to about 28.7 mW.
     - the plan's figure was wrong; 1.3 mW left under the row
     - The budget was corrected. A lower diode ratio was tried and cost the swing at -6 dBm.
     - row iq_supply_power
   * - R5
     - The mismatch deck sets vdd=1.2 after signoff's header.
     - none
     - signoff writes its parameters after the deck's own, which are defaults for running a deck
       by hand, so the corner's supply stands. No change.
     - the corners' figures of the divider bench differ as their supplies do
   * - R6
     - With lo2_in absent the loop sat static at tt in a mismatch sample; it does not run free.
     - none
     - The start-up record states what was run.
     - record "Divider start"

Checked and found sound by the second reader: the divider divides at every step and corner run,
with 99.7 % or more of each line's power in harmonics of f_LO and Q trailing I; the least swing
was 225.5 mV (ss_hot with low-C MIMs, -6 dBm, 5.0 GHz) on the first cut; the latches hold and
keep their headroom at ss_cold, the low-R crossing included; with mismatch at ss_cold, +6 dBm and
5.0 GHz the error stayed at 2.9 degrees or less on the schematic LO balun; after a 50 ns supply
ramp the loop divides by 60 ns. A DC offset at the clock amplifier's input from the LO balun (89 mV
at ss_cold, +6 dBm) is removed by the AC coupling to the clock gates. The 200 mV criterion costs
0.2 to 0.3 dB of gain against 260 mV in a clipped-sine model of the quad.
