Design failures
===============

Each entry is a failure met while building nemix, with its cause and the fix that went in.

Measurement and benches
-----------------------

- **The gm/ID sweep wrote one point per length.** ngspice keeps a device's operating-point
  values only for the last point of a DC sweep unless they are saved by name. The sweep now
  saves every ``@n.xm...[..]`` vector before the ``dc`` line.
- **Every length's sweep went to one file name.** ngspice did not expand a loop variable inside
  the ``wrdata`` file name, so the lengths overwrote each other. The sweep script now writes one
  block a length, each with its own numbered file.
- **The start-up measure stopped ngspice.** A ``.meas`` with ``par('@n...[ids]')`` is refused by
  the parser ("Undefined parameter [n]"). The bench now copies the device current into a vector
  in the control block and measures that.
- **The noise source resistor ran at 317 K.** ngspice 45 took ``temp=16.85`` on a resistor as an
  offset from 27 C, so the "290 K" source of the noise bench was really at 317 K and the 3 dB pad
  read 3.67 dB. The source resistor is now noiseless and the measurement adds the 290 K source
  noise itself, which is the definition of the noise figure. The pad test reads 3.49 dB.
- **The chain window fell short of its own settle.** 120 ns less 100 ns came out a hair under
  20 ns in floating point, and the measurement refused the run. The settle test now allows a
  relative error of 1e-6.
- **The stepped RF level did not parse.** A PWL list closed by a lone ``)`` on its own
  continuation line gave "unknown parameter (+)". The closing parenthesis now ends the last
  value line.

LNA
---

- **Replica gate tied to the top of the replica stack.** The M2 replica went into triode at
  1.32 V (VDS 0.06 V at ff_cold) and the LNA current spread from 4.07 to 4.42 mA. A tap on a
  single current path can't sit below the replica drain, and at 1.32 V the M1 drain is above its
  gate. A PMOS level shift now holds the replica cascode drain one VSG above the replica M1 drain.
- **NMOS level shift from vdd.** The first shift device needed its drain above the stack top and
  collapsed into triode. It was replaced by the PMOS.
- **Drain coil of 8 nH without a capacitor.** It resonated near 4.5 GHz, since the output node
  carries about 180 fF (the M2 drain and the balun input). The coil went to 23 nH, and later back
  to 8 nH with a 0.35 pF MIM beside it (see below).
- **Stability two-port DC-coupled at port 2.** The port pulled the LNA drain to 0 V. The bench
  couples port 2 through a large capacitor.
- **No start-up from a supply ramp.** The replica loop has a second state with the replica off,
  its top node at vdd and the level-shift PMOS starved. The chain's operating point fell into it
  at ss_cold after an unrelated change in the mixer, and a supply ramp left the LNA at 30 nA at tt
  and ss_cold. A stack of three narrow NMOS devices from vdd to the bias node, gated by the
  replica top node, now lifts the bias node in that state and leaks at most 0.8 uA in operation.
  A single device leaked up to 1.5 uA at ff, 1.32 V, 85 C. Gated from the replica middle node it
  was off in operation but too weak to start the loop at ss_cold. The startup bench covers it at
  every corner.
- **Operating point at ss_cold only by the transient fallback.** With the start-up stack in
  place, gmin and source stepping both failed at ss_cold and ngspice fell back to a transient
  operating point. Without a start-up, gmin stepping converges, but into the off state at four
  corners, so its path follows the off branch, which ends in a fold once a start-up removes that
  state. A stack of three diode-connected devices converged but no longer started the loop. A
  320 kohm rhigh from the replica drain node to ground gives that node a DC path and pulls it
  down in the off state, which opens the level shift. Every bench now converges by gmin or
  source stepping at every corner, and the operating-point LNA current equals the settled
  startup value. The resistor alone also starts the loop, and the stack stays as a second means.
- **Start resistor beside the level shift.** The first resistor went from the replica top node
  to the bias node. Its current adds to the level shift's in the shift resistor, and with 0.42 to
  0.45 V across it at ff the shift PMOS was left with 0.1 uA at ff_hot, where the loop is close to
  losing control. From the replica drain node to ground the resistor takes its current past the
  replica M1 (about 1 uA of 390 uA) and leaves the shift PMOS 1.1 to 3.0 uA.
- **No way to open the bias loop from a bench.** signoff supplies the cells, so a bench can't put
  an inductor in series inside the LNA. The lna_loop bench injects a current into the bias node
  and then into the replica drain node, and takes the loop gain from the four node voltages as
  -z12 z21 / (z11 z22). A scratch copy of the cell with a 1 kH and 1 kF break at the replica gate
  gave the same margin within 0.3 degrees at ss_cold and ff_hot.
- **One-finger replica.** With it the LNA current spread by 5.4 % sigma over 20
  samples at tt, with two of them outside 3.6 to 4.4 mA. The replica now has four fingers and the
  bias bank feeds it 387.5 uA, which centres the current near 4 mA. The sigma is now 3.8 % over
  20 samples at tt, all inside the window.
- **Bias loop margin of 48 degrees.** The first lna_loop runs gave 48 to 59 degrees, the least at
  ff_cold, and 50 to 57 after the four-finger replica and the start resistor. The loop gain falls
  past a second pole near 1 MHz (104 degrees of lag at 1 MHz at ss_cold), so a bypass capacitor
  half as large again moved the crossing down but gained less than 3 degrees. A 1 kohm rppd in
  series with the 4 pF bypass adds a zero near 40 MHz, and the margin is now above 80 degrees.
- **Drain coil of 6 nH.** Tuned by a MIM, it kept the gain and match, but the least mu fell
  from 2.2 to 1.30 at 100 MHz, where the smaller coil leaves the output close to an AC short. The
  coil is 8 nH, which gives 1.40.
- **Stale noise plot.** After a second AC analysis, ``setplot noise1`` read the wrong plot and
  every corner showed the same noise figure. Each bench now writes its vectors right after the
  analysis that made them.

RF balun and mixer
------------------

- **Balun imbalance of 1.2 to 1.4 dB.** The tail swing coupled through the tail's gate-drain
  overlap into the 1.6 kohm mirror gate. A 1.9 pF capacitor now holds that gate, and the tail L
  went from 0.5 to 1 um for output resistance.
- **Mixer tail 25 % low at ss_cold.** A plain diode mirror sat at another VDS than the tail. The
  diode now sits under a one-finger copy of the RF pair whose gate is on the RF gate level.
- **Mixer gate load four times the estimate.** The gm/ID tables' Cgg leaves out the overlap and
  fringe capacitance, about 0.5 to 0.7 fF per um here, so the mixer gate was 85 fF rather than
  20 fF. The coupling capacitors went up to 0.97 pF and node loads are now measured by AC.
- **First mixer gain of 3.5 to 5 dB.** The RF pair and switches were in triode at tt and the
  0.6 V LO switched softly. The bleed ratio went to 0.5, the switches to 28 um, the load to
  610 ohm, and the RF gate drop was retuned.
- **Switches in triode at ff_cold.** The tail runs 10 % high there. The load resistor was lowered.
- **Mixer tail 0.24 mV short of its 50 mV margin at ss_cold.** The tail and its diode were
  widened by 20 %, which lowers VDSAT and gives 51 mV.

- **Gate levels hung from vdd (ff, 1.32 V, 85 C).** Both mixer gate levels followed vdd, so the
  tail took every spare volt (0.54 V), its copy over the mirror diode went 354 mV into triode, the
  tail ran 2.54 mA and the switches sat 81 mV into triode. The chain gave 14.4 dB. The RF gate
  level now comes from a narrow copy of an RF pair finger, so the tail sits one VDSAT plus about
  60 mV up at every corner, and the LO gate level divides the span from that level to vdd.
- **Switches in triode on the LO crest.** With the LO gates at vdd, the switch on the crest lost
  the LO's single-ended swing from its VDS, 43 to 123 mV into triode at tt and the ff corners.
  The LO level now sits 19 % of the way from vdd down to the RF gate level, and the loads went
  from 610 to 450 ohm. The least switch margin over the window is now 70 mV.
- **Tail at L = 0.13 um.** It kept its copy saturated at all but ff_hot, but its small diode gave
  the tail current 6 % sigma and the bleed ratio 0.030 sigma. The tail is L = 0.25 um again, fed
  400 uA through a twelve-finger diode, and the ratio's sigma is 0.011. The copy was then in
  triode at most corners (next entry).
- **Tail copy in triode.** The copy xmtr keeps the tail diode at the tail's VDS only
  while the diode's VGS exceeds the tail node by the copy's own VDSAT. With the tail at one VDSAT
  plus 60 mV that leaves the tail's threshold for the copy, which is too little when hot. At
  L = 0.13 um the copy sat 29 mV into triode at ff_hot, at L = 0.18 um 91 mV, at L = 0.25 um
  114 mV, and the tail ran about 6 % high at ff_hot. The mirror gates now hang from the copy's
  drain through 11 kohm with a one-finger diode drawing about 30 uA, which lifts the drain 0.3 V;
  the copy keeps 66 mV at ff_hot (record "Stack headroom, attempt 4").
- **Lifted mirror loop ringing.** With only the resistor between the copy's drain and the mirror
  gates, the mirror loop had a second pole at the gates, and a 10 % step of the bank's current
  overshot by 23 to 34 %. A 0.6 pF MIM across the resistor brings it under 6 %.
- **A lift of 0.2 V.** The lift's current comes from a diode at the mirror gates, whose current
  falls with the gate voltage at ff_hot, so 6 kohm left the copy at -10 mV there. 11 kohm gives
  0.3 V.
- **LO divider at 0.90.** Raising the LO level divider to free the RF pair at ss_hot took the
  switches to 32 mV at ff_hot, where the span it divides is 0.5 V against 0.2 V at ss_hot. It is
  0.845.
- **More LO drive.** LO balun loads of 145 ohm raised the LO by 23 % and the gain by only 0.3 to
  0.6 dB, and took the least switch margin at ff_cold to 40 mV. The loads stay at 118 ohm.
- **Gain on the extracted core.** The extracted core gave 15.35 dB at ss_hot, 1.8 dB under the
  schematic. The RF balun loads went from 160 to 200 ohm, which gives 16.6 dB.

- **Switches short at ff, 1.08 V, 85 C.** With the LO divider at 0.845 the switches driven by
  lo_n kept 46.4 mV on the crest at that crossing, because the divider took too little of the
  threshold. The divider is 0.83 and b is 0.55 now, and the crossing keeps 54.5 mV.
- **Bleed bound moved by the divider.** The divider at 0.815 met the crossing but lowered the RF
  pair at ss_hot, so its 50 mV bound rose to about b = 0.50, where the ff_hot samples already
  were. b went to 0.55 with the divider at 0.83, and the bound is 0.49.

- **A carrier read in an unsettled window.** The first chain_carrier runs, and the commutation
  plan, read the gain 20 ns after the carrier started. The carrier lifts the LNA's gate behind its
  4 pF input MIM and its supply current, and the LNA bias settles over about 400 ns, so the
  quadrature gain read 2.0 to 2.5 dB low and the desense 2.5 to 3.2 dB. Settled for 200 ns it is
  0.3 to 0.7 dB. The bench settles its carrier runs 200 ns.
- **Wider loads reopened a crossing.** The planned 540 ohm mixer loads and 130 ohm LO balun loads
  left the switches 34 mV on the LO crest at ff, 1.08 V, 85 C on the extracted core. The loads went
  to 500 ohm, the LO balun kept 118 ohm, and 250 ohm RF balun loads made up the gain.
- **More LO from the LO balun's loads.** 130 ohm loads raised the LO balun's output, but the
  doubled switch gates took it back; the LO at the gates stayed near 240 mV at ss_hot.
- **Balun imbalance over 1 dB in a mismatch sample.** At ss_hot the extracted chain read 0.90 dB
  of gain imbalance, and sample 8 of the 20-sample mismatch run 1.02 dB (sigma 0.043 dB). Through
  the tail's admittance at 2.45 GHz the driven device carries 5 to 8 % more signal current, which
  the schematic's equal loads passed on as 0.65 dB at ss_hot, and the channel put 53.1 fF of
  wiring on balun_p against 45.8 fF on balun_n. Output tracks of one span alone gave 0.80 dB, and
  0.92 dB in the worst sample, but raised the phase error by up to 1.3 degrees. A wider tail
  (160 or 240 um, L of 1 or 2 um) raised the schematic's imbalance to 0.69 to 0.95 dB at ss_hot.
  The balun now has a 270 ohm load on the reference side and 250 ohm on the driven side, with
  the tracks of one span, and reads 0.32 dB at ss_hot and 0.39 dB in its worst sample.

LO balun and bias bank
----------------------

- **LO outputs 3 dB apart.** The tail's Cgd moved the tail gate. A 4 pF capacitor now holds it.
- **Too much tail-node capacitance.** A 231 um tail at L = 0.35 um loaded the tail node. The tail
  is now 93.6 um at L = 0.5 um and gm/ID 6.
- **Bias mirrors in triode at ss_hot.** An rppd level shift keeps its drop while VDSAT rises with
  temperature and res_bcs lowers the resistor. The shift is now rsil, whose temperature
  coefficient follows VDSAT.
- **Reference cascode without headroom.** L = 1 um NMOS mirrors have a low threshold. L = 0.5 um
  gives a higher threshold at the same VDSAT.
- **Outputs 4 % low.** Only the reference cascode had been widened, which moved its VDS. It must
  match the output cascodes.
- **19 mV on the LNA bias node.** 160 um PMOS cascodes left too little at the LNA replica's
  0.78 V. They are now 640 um.

- **LO balun's driven device on the LO crest.** Once the headroom bench read every device
  over the LO window, xlob.xm1 showed 61 to 160 mV into triode. On the crest its gate rises by the
  0.32 V of LO at the port and its drain falls by the whole 3 mA in 118 ohm, which leaves its VDS
  near zero with the gates biased at vdd. Lowering the gate level takes the same from the tail,
  which kept only 66 mV at ss_hot. A MIM divider now passes about 0.7 of the LO to a wider pair, the
  tail runs at gm/ID 9, and the gate level is a pair finger's VGS plus a poly drop, which falls
  with the threshold at ff. The device keeps 109 mV at tt.
- **LO balun level at ff and 1.08 V.** The crossings found the driven device at 34 mV at ff,
  1.08 V, 85 C. Its level was a pair finger's VGS plus a drop 1.9 times the feed, so it followed
  only a third of the threshold and two thirds of vdd, and at low supply with a low threshold the
  crest had too little room. A narrow diode with the drop at 0.55 of the feed follows two thirds
  of the threshold; the device keeps 81 mV at that crossing and the tail 69 mV at ss_hot.
- **LO balun gate level from a resistor divider.** A divider from vdd left the driven device
  under 60 mV at ff while the tail kept 380 mV there, since the pair's threshold falls at ff and
  the divider does not follow it.
- **Reference cascodes in triode when hot.** A reference whose mirror gate is the cascode's drain
  needs the mirror VGS to span both VDSATs plus their margins. At ff_hot the NMOS mirror VGS is
  0.19 V against 0.39 V needed, so the cascode went 102 mV into triode, whatever the level shift.
  A source follower from the reference node now drives the NMOS mirror gates, and a narrow diode
  sets the cascode level. The follower loop needed 15 pF at the reference node for 55 degrees.
- **A PMOS follower for the PMOS reference.** Its VSG of 0.47 V or more at ss_cold left the feed
  node at 0.13 V, under the NMOS feed's compliance. The PMOS side keeps its rsil level shift (see
  the pending list).
- **LNA bias output at ss_hot.** The LNA replica node sits about 0.78 V up, which leaves
  0.30 V at 1.08 V for the PMOS mirror and cascode, against two VSDSATs of 0.12 to 0.13 V plus
  margins when hot. A PMOS cascode level diode of 24, 28, 32 and 48 um moved the shortfall
  between the two devices (cascode -44 to mirror 12 mV) but not away. A wider level shift in the
  LNA lowered the node by 40 mV but took the M2 replica to 17 mV at ff_hot. The feed is now one
  PMOS copy with no cascode, printed apart from the row bias_output_resistance.
- **Cascode levels fed by resistors.** A narrow diode fed from vdd by rhigh ran 15 uA at ss_cold
  and 47 uA at ff_hot, so the mirror margins spread from 20 to 145 mV. The NMOS level diode now
  takes a copy of the reference, with a 500 kohm resistor that lifts the bank out of its state
  with no current.
- **A 120 um single-finger PMOS.** The level diode drawn as one 120 um finger sat at 0.73 V VSG
  in the model. Wide devices are now split into fingers of 10 um or less.
- **Uncascoded gate-level feed.** The mixer's gate level sits 0.86 V up at ss_cold, which leaves no
  room for a PMOS cascode, so this output is a plain copy of 34 to 100 kohm. It drives a diode
  of about 1 kohm and is printed apart from the row bias_output_resistance.

- **Tail MIM in the LO balun.** A 0.6 pF MIM from the driven gate to the tail balanced the two
  LO crests, but it put the LO on the output common mode, and the RF pair at ss_hot lost 23 mV
  on the LO crossing. It was taken out.

Layout and benches on the extracted core
----------------------------------------

- **Device probes.** The extracted core renumbers every finger, so the chain bench's
  operating-point probes of core devices failed. The stack margins and the bleed ratio now come
  from a command bench that reads the extracted netlist and finds each finger by its nets.
- **Core bench fed as the first cut.** The core's own balun bench still fed the mixer's tail and
  bleed 100 uA each and sank 100 uA from the gate-level port, which now takes a sourced current
  into a diode. The balun row passed, but the mixer sat at the wrong point. The bench now feeds
  400, 400 and 100 uA in the bank's directions.
- **The model bench refused its ss_cold run.** After the RF balun's load change, gmin and source
  stepping failed on the whole top at ss_cold, in every bench with en high, and ngspice took its
  transient fallback. The design before the change converged by stepping there. The plain decks
  read the same figures as before, but the model script refused the front run's point, and CI
  ended in ``SIGNOFF FAIL``. The model script now solves such a point a second time by Newton
  from the fallback's own node voltages, as the stack script does, and refuses it only if that
  also fails. A development run of the model bench at ss_cold then gave 0.31 dB of gain error.
- **A transient fallback in one mismatch sample.** At ss_cold, sample 10 of the offset and bleed
  runs converged only by ngspice's transient fallback. Its operating point matched its
  neighbours', but gmin and source stepping had failed. A 1 Tohm shunt on every node (the rshunt
  option, 1 pA at 1 V) lets source stepping finish, and the headroom and bleed bench now fails on
  a fallback. More gmin and source steps made every sample fail.
- **A landing past its track.** A TopMetal1 landing that slid sideways to clear a Metal5 riser
  could leave the end of its Metal4 track, and LVS found a MIM top plate on a net of its own.
  Every track now reaches the landings of its net.
- **Two PCell builds at once.** The kit's PCell library writes its preprocessed modules to one
  fixed name in the temporary folder and removes them after loading. The two planted faults built
  their layouts at the same time, and one build found the file gone. Each PCell run now has a
  temporary folder of its own.
- **Two landings of one net on one spot.** A MIM placed under the mixer's tail landed its tab on
  the track of the same net where a resistor's Metal5 riser already landed, and the two Via4
  arrays overlapped (DRC V4.b). The caps now slide clear of every device pin of their nets.

- **Half-overlapping Via4.** A MIM net's TopMetal1 landing slid only clear of other nets' Metal5
  risers and once landed 0.1 um beside a riser of its own net, which broke V4.b. It now clears
  those too.

- **LO beside the RF path.** The channel put the LO nets on tracks next to the RF balun's outputs
  and driven gate (5.1 fF from balun_p to mix_lo_p, 4.3 fF from mix_lo_n to the driven gate). The
  leaked LO met the RF pair's third-order term and gave the core a systematic second-order term
  of -0.33 mA/V^2 at tt, which set the mean IIP2. The LO nets now have lanes of their own at the
  top of the channel, and the term is -0.078 mA/V^2 (record "Second-order term of the core").
- **A schematic net name on the extracted core.** The tail-loop bench first probed
  v(xdut.xcore.xmixer.tail_gate). On the extracted core that name is a new, unconnected node:
  ngspice gave no error, the shunt option put it at about 1e12 V, and the loop read nothing. The
  bench names the net as the extraction does (xcore.xmixer_tail_gate).

Model
-----

- **A steering curve of a double-balanced quad.** The first model bench swept the LO slowly with
  no RF to read the quad's tanh scale. With equal RF pair currents the quad's outputs do not move
  with the LO at all, which is the point of double balancing. The scale now comes from the
  mixer's gain at 0 dBm and -6 dBm LO.
- **Model gain 6 dB high in the fit.** The first fit took the commutation's fundamental times the
  RF current as the IF, and left out the half that the product puts at the difference frequency.
  The model then read 5.8 dB under the transistors.
- **Noise read as power.** ngspice's noise spectra are densities in V/sqrt(Hz); the bench squares
  them before it refers them to the input.
- **A one-point noise analysis.** With one frequency the spectrum is a scalar and cannot be
  indexed; the bench runs two points and reads the first.
- **Steps of the model alone.** On its own the model took 10 ps steps and its IF read 1.7 % low
  against 2 ps; beside the transistor chain it takes the chain's smaller steps. The records run
  the model at 2 ps.
- **Two samples read as a trend.** The first two IIP2 samples gave nearly the same second-order
  term, which looked like a systematic term with no mismatch spread. The 200-sample record shows
  a sigma of 0.091 mA/V^2 about a mean of -0.24 mA/V^2; the two were a coincidence.
- **A second-order term read before it settled.** The IIP2 runs read the IF DC 10 ns after each
  RF level step, against gate feeds that settle with about 26 ns. The term now comes from a
  two-tone beat read after 130 ns. The nominal term moved from -0.24 to -0.33 mA/V^2, so the
  settling was not what set its mean (see "LO beside the RF path").
- **Fault checks on their own.** ``signoff run --only faults`` reruns the whole spec on a clean
  copy first, which is the length of a full run; a patched copy with one bench is the quick way.

Power-down
----------

- **IF outputs left at vdd.** The first cut opened only the resistive level feeds. With en low
  the mixer's outputs then sat at vdd through their loads and fed the next stage's 10 kohm to
  ground, 229 uA at tt against the 1 uA row. The loads now hang from vdd_if, a switched rail of
  their own.
- **Long NMOS copies leaking at ff_hot.** The bank's l = 0.5 um NMOS copies leak more than
  short devices (about 26 uA/mm alone and 7 uA/mm as an off stack at ff_hot, against 3.7 uA/mm
  at l = 0.13 um), and the pulls held their drains at vdd. The off current was 10.4 uA at
  ff_hot. Series switches on the bleed line, the PMOS reference's feed and the PMOS cascode level
  brought it to 6.2 uA.
- **Series switches sized for their gate drive at vdd.** Their sources sit 0.36 to 0.39 V up, so
  the first sizes dropped 35 to 95 mV at ss_hot and broke stack_headroom on the bleed cascodes
  (design review, case D1). They are four to six times wider now.
- **iref above vdd.** The reference follower's VGS put iref at 1.16 V at ss_cold, above the
  1.08 V supply (case D3). A 10 um follower puts it 155 mV under.
- **A wrong net name for a port.** The power-down bench first read ``v(xdut.iref)``; iref is a
  port, so its net in the bench is ``iref``. ngspice stopped with no such vector.
- **A fault patch left behind by a port change.** Moving the mixer's loads to vdd_if changed the
  lines that the planted fault swapped_mixer_loads edits, and the patch no longer applied. It
  was found by applying every patch to a copy before the CI run, and now edits the new lines.

LO balun drawn
--------------

- **Phase error over the row once drawn.** The schematic LO balun gave 3.4 to 6.0 degrees of
  phase error at the switch gates (6.0 at ff_cold), and the first drawn cell 4.8 to 7.1 degrees,
  against the 6 degree row. The driven device's Cgd feeds its gate forward into its drain, a lag
  on that side. A 0.12 pF MIM on the tail gives the driven side an equal lead; a sweep of its
  side from 6 to 12 um on the extracted cell put 9 um in the middle of the spread (0.5 to 2.1
  degrees).
- **Output wiring over its estimate.** The drawn outputs carry 67 and 66 fF against the 10 fF
  estimated, and the LO at the switch gates fell about 7 % (a development run at tt). The chain
  keeps 0.6 dB over the 18 dB project row at ss_hot; shorter output tracks were not tried.

I/Q divider
-----------

- **A latch loop that did not hold.** The first cut biased each tailless clock device at 0.2 to
  0.4 mA at rest. A kick of 0.1 V on the master died within 1 ns at 1 GHz and at 4.9 GHz, since
  the hold pairs' gm times the 250 ohm loads stayed near 1. The clock level's diode was made
  narrower, so a latch now carries about 1.2 mA, and the loop divides at every corner.
- **A noiseless start.** A symmetric latch loop under a symmetric clock kept its balanced state in
  a transient that started from the operating point. The divider benches start the master 0.1 V
  apart. The start-up runs show the loop dividing by itself when the bank's lines or the supply
  rise.
- **Quadrature error from the LO balun's imbalance.** Clocked straight from the LO balun, whose
  outputs differ by 1.3 to 1.7 times at 2 f_LO, the tailless clock devices moved the two latches'
  edges apart, 2.3 to 4.7 degrees over -6 to +6 dBm (development runs, schematic LO balun). A
  resistor under each clock pair's joined sources brought 3.2 to 1.4 degrees at 0 dBm and no more.
  A tailed clock amplifier now passes the difference alone.
- **Too little swing at -6 dBm.** With the latches at 0.9 mA at rest and 1.5 mA buffers, the lines
  at the quads' gates fell to 106 mV at ss_hot and -6 dBm. At that drive the clock amplifier does
  not limit, and a tailless latch's current follows the clock. A wider clock amplifier pair added
  its own load and gave less. A narrower clock level diode (latches at about 1.2 mA) gave 218 to
  323 mV at the worst step of each corner on the drawn LO balun, and 1.2 mA buffers with 280 ohm
  loads hold the power where it was.
- **A start that skewed the reading.** The divider bench first started the master from an initial
  condition, 0.1 V apart. That charged the quads' coupling MIMs through the buffers, and 14 ns
  later their gates still carried up to -213 mV of differential DC (ss_cold). The quadrature
  error read up to 1.65 degrees off its settled value (design review, case R1). The benches now
  start the loop with a 100 ps pulse of 50 uA into the master's outputs.
- **Clock gates that settled slowly.** With the pulse start the error still moved by 0.7 to 1.1 degrees
  between 14 and 26 ns at +6 dBm (ss_cold and ff_cold, drawn LO balun), because the clock moves the
  clock gates' DC level through the devices' nonlinear Cgs and the 10 kohm feeds settled it over
  several ns. 2.6 kohm feeds settle it within about 7 ns, and the divider post now fails a step
  whose error still moves.
- **Leakage with en low.** The divider's l = 0.5 um tails leaked 7.2 uA at ff_hot with en low,
  since their pairs' gates sit at vdd (case R3). A switch under each tail, driven by en, cuts it
  to 0.6 uA.
- **Swing lost to the tail switches.** With the switches in and the pulse start, the least swing
  at the quads' gates read 192 mV at ss_hot, -6 dBm and 5.0 GHz, under the 200 mV of the row
  divider_range. The buffers went from 1.2 mA and 280 ohm to 1.4 mA and 315 ohm (214 mV there).
- **Open bias lines in nemix.** nemix leaves the bank's five I/Q lines open. In the first CI run
  with them, 2 of the bleed bench's 100 operating points (ss_cold) needed ngspice's transient
  fallback, which the stack script refuses. Ending the four sourced lines on vdd_sw fixed those
  two but failed another sample at ss_cold in a development run, and in the next CI run its
  copies sat in triode with a little current and took the row stack_headroom to -231 mV at
  ss_hot. The lines are open again, and the stack script now solves a fallback operating point a
  second time by Newton from the fallback's own node voltages, and refuses it only if that also
  fails (all 20 samples at ss_cold, development run).
- **A frequency test that drifted.** The first divider post counted zero crossings in the window,
  and the second fitted the rate from the rising ones. The gate lines' DC level still settles
  through the 23 kohm feeds, which moved the crossings by 0.3 to 0.6 % and failed every step. The
  test now asks for 95 % of each line's AC power in harmonics of f_LO.

Dev benches
-----------

- **Printed text in place of a value.** ``echo {expr}`` prints the expression. The dev benches use
  ``let`` and ``$&name`` instead.
- **A parameter named ln.** It clashed with ngspice's built-in ``ln()`` and was renamed.
- **A name clash in a Fourier helper.** One scratch run of the core's dev bench read the wrong
  variable. It was renamed.
