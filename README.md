# nemix

nemix is a 2.45 GHz direct-conversion receive front end for the reader radio of a microwave RFID
chip. It takes the tag's backscatter from a 50 ohm antenna port to a differential baseband IF, on
IHP SG13G2 sg13_lv MOS at 1.2 V (1.08 to 1.32 V, -40 to 85 C). Its mixer bleeds part of the RF
pair current through PMOS sources, so the switch quad and the loads carry less than half of the
tail current. That is what leaves the stack its headroom at 1.08 V.

```
             Lg, Ls, Ld (coil models, Q = 12)
rf_in --[ lna ]----[ rf_balun ]==Cc==[ mixer ]==> if_p, if_n   (10 kohm || 0.5 pF each)
                   '--- nemix_core (drawn) -------'
                                        ^^ Cc
lo_in --[ lo_balun (drawn) ]===========''
iref  --[ bias ]--> mirrored references to lna, rf_balun, lo_balun and mixer
en    --'      '--> vdd_sw (level feeds), vdd_if (mixer loads): open with en low
```

Every block is a SPICE subcircuit of its own in `cells/`, sized from gm/ID tables of the kit's
devices. Every connection between blocks is AC-coupled through MIM capacitors, and each block
sets its own DC levels. No MOS instance gives as, ad, ps or pd: the kit's model then computes the
junction areas and perimeters from w and ng for its own finger layout, so every device gives its
real finger count.

## Results

From the CI run (`bash .ci/run`) on a clean clone of commit 988de14 with an empty HOME,
2026-12-25 (spec check 49 minutes on 8 cores). That run ended in `SIGNOFF FAIL` for one reason:
the stack script refused the operating points of 2 of the bleed bench's 100 samples (ss_cold),
which ngspice had found only by its transient fallback, so the row bleed_ratio had no value. The
script now solves such a point a second time by Newton from the fallback's own node voltages. A
development run of the bleed bench at ss_cold with it gave that run's other 18 values exactly and
0.557 and 0.565 for the two, which the bleed_ratio row below includes; nothing else in the design
changed. Every chain bench simulates the extracted netlists of nemix_core (the RF
balun, the mixer and their coupling MIMs) and lo_balun, while the LNA and the bias bank stay
schematics with estimated wire loads; signoff labels such a run "schematic" in its table, since
part of the chain is not drawn. The LNA rows judge the schematic LNA loaded by the extracted
core. The model rows come from the Verilog-A model, whose parameters the model bench reads from
block runs of the same netlists at the same corner. Corners as in the specification: tt (1.2 V,
27 C), ss_hot (1.08 V, 85 C), ss_cold (1.08 V, -40 C), ff_cold (1.32 V, -40 C) and ff_hot
(1.32 V, 85 C, low-R resistors, high-C MIM). The table gives tt and the corner nearest the limit;
the datasheet (`doc/datasheet.rst`) gives every row at every corner. Both tables were typed out by
`tools/tables.py` from that run's `spec/values.csv` with the bleed bench's values added.

The four balun rows are the exception. The RF balun's loads and output tracks changed after that
run (design note RF balun), and these rows come from a development run of the balun bench on the
changed design over the five corners and 20 mismatch samples (`signoff sim signoff/nemix.toml
balun`, 2026-12-25). The other rows were not run again for these tables. A development run of
the chain bench on the changed design read conv_gain 0 to 0.06 dB higher (18.66 dB at ss_hot).

| row | limit | tt | worst | at | source |
|---|---|---|---|---|---|
| conv_gain (dB) | at least 15 | 21.78 | 18.61 | ss_hot | extracted |
| s11 (dB) | at most -8 | -21.7 | -21.3 | ss_cold | schematic LNA, extracted load |
| lna_nf (dB) | at most 4 | 1.93 | 2.33 | ss_hot | schematic LNA, extracted load |
| balun_gain_imbalance (dB) | at most 1 | 0.20 | 0.32 | ss_hot | extracted |
| balun_phase_error (deg) | at most 6 | 0.00 | 1.58 | ss_hot | extracted |
| if_offset, sigma of 20 samples (mV) | at most 10 | 3.38 | 3.51 | ff_cold | extracted, mismatch run |
| ip1db (dBm) | at least -30 | -24.2 | -25.4 | ss_cold | extracted |
| supply_power (mW) | at most 25 | 15.7 | 15.7 | tt | extracted, tt only |
| lna_stability, least mu | at least 1 | 1.41 | 1.40 | ff_cold | schematic LNA, extracted load |
| lna_bias_loop (deg) | at least 45 | 95.1 | 92.7 | ss_hot | schematic LNA, extracted load |
| lna_startup (mA) | 3.6 to 4.4 | 4.00 | 4.09 | ff_hot | schematic LNA, extracted load |
| model_gain, model less transistors (dB) | at most 1 | 0.25 | 0.30 | ss_cold | model against extracted |
| dsb_nf at 100 kHz, stretch (dB) | at most 12 | 11.0 | 14.6 | ss_hot | model, an estimate |
| iip2, stretch, 20 samples (dBm) | at least 30 | 22.3 to 47.8 | 22.3 | tt | model per mismatch sample |
| conv_gain_margin, project row (dB) | at least 18 | 21.78 | 18.61 | ss_hot | extracted |
| balun_gain_imbalance_mismatch, 20 samples, project row (dB) | at most 1 | 0.11 to 0.26 | 0.39 | ss_hot | extracted, mismatch run |
| balun_phase_error_mismatch, 20 samples, project row (deg) | at most 6 | 0.01 to 0.62 | 2.19 | ss_hot | extracted, mismatch run |
| carrier_gain, project row (dB) | at least 15 | 21.17 | 18.13 | ss_hot | extracted |
| carrier_desense, project row (dB) | at most 1 | 0.61 | 0.80 | ss_cold | extracted |
| mixer_tail_loop, project row (deg) | at least 45 | 97.4 | 95.2 | ff_hot | extracted |
| stack_headroom, project row (mV) | at least 50 | 63.2 | 51.1 | ss_hot | extracted |
| bleed_ratio, 20 samples, project row | 0.49 to 0.61 | 0.528 to 0.563 | 0.519 | ff_hot | extracted, mismatch run |
| lna_current, project row (mA) | 3.6 to 4.4 | 4.00 | 4.09 | ff_hot | schematic LNA, extracted load |
| bias_output_resistance, least copy (kohm) | at least 100 | 221 to 7472 | 179 | ss_hot | schematic bias |
| bias_reference_step, larger loop (%) | at most 20 | 8.0 to 8.8 | 11.9 | ff_cold | schematic bias |
| off_current, en low, project row (uA) | at most 10 | 0.129 | 7.963 | ff_hot | extracted |
| off_current_typ, project row (uA) | at most 1 | 0.129 | 0.129 | tt | extracted, tt only |
| off_gates, worst gate from its off rail, project row (mV) | at most 50 | 0.120 | 10.881 | ff_hot | extracted |
| wake_up, project row (us) | at most 5 | 1.42 | 2.02 | ss_cold | extracted |
| reference_headroom, iref under vdd, project row (mV) | at least 100 | 477 | 155 | ss_cold | extracted |

The first fourteen rows are the specification's, the rest the project's own in
`signoff/nemix.toml`. The least headroom is the bias bank's PMOS cascode of the RF balun's feed at
ss_hot; the mixer's own devices keep 58.5 mV or more (its RF pair at ss_hot). The carrier rows
take a -30 dBm carrier at f_LO in series with the RF source, in phase and in quadrature with the
LO source. The power-down rows come from the power_down bench (design note Power-down).

`signoff run signoff/core.toml` and `signoff run signoff/lo_balun.toml` sign the two drawn blocks
off alone, each with its LEF, and end in `SIGNOFF PASS` in the same run (see Layout). The stretch rows are printed and gate nothing. What is still open is on
`signoff/pending`, which CI prints. Only a run whose last line is `SIGNOFF PASS` is signed off.

Planted faults, each a patch in `tests/faults/` that signoff applies to a copy: the LO gates of
one switch pair crossed, and the width and length of both mixer loads swapped (which takes the
model's printed gain down with the transistors'), both caught by the row function_typ; the pull
on the mixer's tail line left out of the bias bank's power-down section, caught by the row
off_gates; the divider's slave latch clocked on the master's clock phases, caught by the row
divider_range; in the core's configuration, a missing gate contact on one switch, and in the LO
balun's, a missing gate contact on the pair device xm2, both caught by LVS.

## I/Q mode

A reader can't choose the phase of the tag's backscatter against its LO. It turns by 360 degrees
every 6 cm of range at 2.45 GHz, so a single IF channel has nulls. nemix_iq is a second top
beside nemix with an I and a Q channel. Its LO port takes twice the LO frequency, the same LO
balun clocks a CML divide-by-two, and one buffer of the divider drives each quad. One RF balun
drives both mixers. nemix itself is unchanged, except that the bias bank has five more outputs,
which nemix leaves open.

```
rf_in  --[ lna ]----[ rf_balun ]==+==Cc==[ mixer ]==> if_i_p, if_i_n
                                  '==Cc==[ mixer ]==> if_q_p, if_q_n
                                            ^^ I        ^^ Q
lo2_in --[ lo_balun (drawn) ]==[ divider ]==''==========''
4.9 GHz                         clock amplifier, two latches, two buffers
iref   --[ bias ]--> lna, rf_balun, lo_balun, divider, both mixers
en     --'            (and the divider's tail switches)
```

| port | direction | description |
|---|---|---|
| lo2_in | input | LO at 2 f_LO (4.8 to 5.0 GHz), 0 dBm available from 50 ohm, terminated on chip |
| if_i_p, if_i_n, if_q_p, if_q_n | output | two differential IFs, each output specified into 10 kohm in parallel with 0.5 pF |
| vdd, vss, iref, rf_in, en | | as nemix's |

The Q IF leads the I IF by 90 degrees for RF above the LO. Each I/Q row is the project's own
(`signoff/nemix.toml`), and the I/Q core (the RF balun, both mixers and their MIMs) and the
divider are schematics with estimated wire loads, while the LO balun is extracted.

From the same CI run as the Results above, typed out by `tools/tables.py --iq --summary`:

| row | limit | tt | worst | at | source |
|---|---|---|---|---|---|
| iq_function_typ, lower gain (dB) | at least 15 | 22.82 | 22.82 | tt | schematic I/Q core, tt only |
| iq_gain, lower gain (dB) | at least 15 | 22.82 | 19.62 | ss_hot | schematic I/Q core |
| iq_gain_imbalance (dB) | at most 0.5 | 0.016 | 0.039 | ss_hot | schematic I/Q core |
| iq_quadrature, error magnitude (deg) | at most 3 | 0.57 | 0.65 | ss_hot | schematic I/Q core |
| iq_supply_power (mW) | at most 30 | 28.5 | 28.5 | tt | schematic I/Q core, tt only |
| divider_range, divides | at least 1 | 1 | 1 | every corner | schematic divider |
| divider_quadrature, worst step (deg) | at most 3 | 0.66 | 1.65 | ff_cold | schematic divider |
| iq_quadrature_mismatch, 20 samples (deg) | at most 5 | 0.03 to 1.79 | 1.79 | tt | schematic divider, mismatch run |
| iq_s11 (dB) | at most -8 | -21.7 | -21.3 | ss_cold | schematic LNA and I/Q core |
| iq_lna_nf (dB) | at most 4 | 1.93 | 2.33 | ss_hot | schematic LNA and I/Q core |
| iq_off_current, en low (uA) | at most 10 | 0.140 | 8.636 | ff_hot | schematic I/Q core |
| iq_off_current_typ (uA) | at most 1 | 0.140 | 0.140 | tt | schematic I/Q core, tt only |

The divider bench steps lo2_in over -6, 0 and +6 dBm at 4.8 and 5.0 GHz after a nominal step at
0 dBm and 4.9 GHz, and asks every step for a tone at half the clock with 200 mV or more at the
quads' gates. Its bank lines are ideal 100 uA sources and its quads have ideal current sinks in
place of the RF pairs, and the row iq_quadrature_mismatch comes from its nominal step. The whole
I/Q top, whose bias bank and I/Q core carry mismatch as well, spreads wider. The datasheet,
section I/Q mode, gives every corner. 25 mW at tt is the mode's aim
and is not reached (`signoff/pending`).

## Getting started

The project needs `signoff`, the sign-off command installed on this machine, with ngspice 45, the
IHP SG13G2 kit under `$PDK_ROOT`, KLayout's Python (`$PYTHON_EXE`, by default
`/opt/eda/bin/python3`) for the kit's PCells, and Python 3.11. Each of these two commands first
installs the Python packages into a virtual environment under `build/venv`:

```
make chain     # the whole chain at typical, through signoff
make test      # the measurement and rule-script tests
```

| target | what it does |
|---|---|
| `make layout` | draws the core and the LO balun into `build/gds/nemix_core.gds` and `build/gds/lo_balun.gds`, which every configuration needs |
| `make lef` | Magic's LEF abstract of each drawn block, into `build/lef/` |
| `make rules` | our own LU.b and wide-line spacing check on both drawn cells |
| `make model` | compiles the Verilog-A model into `build/model/nemix.osdi`, which the model bench loads |
| `make signoff` | `signoff run` on every configuration in `signoff/` |
| `make records` | the model's long records at every corner, into `doc/records/` (outside CI) |
| `make records-iip2` | the model's IIP2 over 200 mismatch samples at tt, into `doc/records/` (outside CI) |
| `make crossings` | each block's shortest bench at the crossings, into `doc/crossings.rst` (outside CI) |
| `make plots`, `make layout-plot` | the datasheet curves from the last run, and the layout plots |
| `make gmid` | gm/ID tables in `build/gmid/`; `tools/gmid.py size nmos --l 0.13 --gmid 12 --id 4e-3` sizes a device from them |

`bash .ci/run` is what CI runs.

| folder | contents |
|---|---|
| `cells/` | one block a file, the chain top `nemix.sp` and the I/Q top `nemix_iq.sp` |
| `benches/` | ngspice decks, one a bench; `netlist.sp` and `netlist_iq.sp` include the cells of each top |
| `nemix/` | the measurements that turn each bench's vectors into figures, the headroom bench and the model bench |
| `layout/` | the core and LO balun layouts: kit PCells, floorplan groups read against the schematics, the gdstk scripts |
| `model/` | the Verilog-A model of the chain |
| `tools/` | gm/ID tables, plots, the rule script, the crossings, the model's records, block currents |
| `signoff/` | the three configurations, the copied lock and the pending list |
| `tests/` | tests of the measurements and the rule script, cases in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | datasheet with its plots, design review table, failure notes, crossings, attempt records |

## Design notes

**Mixer levels.** The RF gate level comes from a narrow copy of an RF pair finger (1.15 um at
100 uA), whose VGS exceeds the pair's by about the tail's VDSAT plus 60 mV at every corner. The
tail therefore sits just above saturation whatever the supply, and its mirror diode sits under a
copy of the RF pair on the same level, so its VDS follows the tail's. The mirror gates hang 0.3 V
under the copy's drain (11 kohm and a one-finger diode that draws its current, with 0.6 pF
across), which keeps the copy saturated when hot. The LO gate level divides the span from the RF
gate level to vdd at 0.68. The span is largest at ff and at high supply, where the switches bind
on the LO crest, and smallest at ss and 1.08 V, where the RF pair binds on the LO crossing. The
headroom bench reads every device of the chain over the LO window with the LO running.

**Commutation.** The switches are 64 um wide in 16 fingers and sit at gm/ID 16 to 20 at the LO
crossing, so the pair steers its current over about +-100 to +-125 mV of LO against 213 to
265 mV peak differential at the gates. Their low VGS leaves room over the RF pair, which the
divider hands to the switches where the span is large. The RF pair has twelve fingers and the
loads are 500 ohm. The mixer gives 4.8 to 9.1 dB from its gates to the IF (it gave 3.4 to 7.9 dB
with switches half as wide), and the chain keeps 0.6 dB over the 18 dB project row at ss_hot.
The record "Commutation plan" has the plan, its review and the design as built.

**The reader's carrier.** A reader receives while it transmits, and its own carrier reaches
rf_in at f_LO. The chain_carrier bench adds a -30 dBm carrier in series with the RF source, in
phase and in quadrature with the LO source, and reads the gain after 200 ns: the carrier shifts
the LNA's bias, which settles over about 400 ns. The carrier converts to up to about 130 mV of
differential IF DC, which the next stage must absorb.

**Power-down.** en low turns every block off from the bias cell. A PMOS switch opens vdd_sw,
which tops every resistive level feed (the LO balun's gate level, the mixer's LO gate divider,
the RF balun's gate feeds and the bank's start resistor), and a second opens vdd_if, the mixer
loads' rail: with only the feeds switched, the IF outputs sat at vdd and fed the next stage's
10 kohm, 229 uA at tt. Every mirror gate of the bank and every output line that carries a block's
mirror diode is pulled to its off rail, since an off mirror leaks into a diode and lifts it a few
hundred mV. The bank's l = 0.5 um NMOS copies leak about 7 uA/mm at ff_hot as an off stack, so
three series switches open the copy paths whose drains would sit at vdd. With en high the rail
switches drop 0.6 to 1.0 mV (vdd_sw) and 2.4 to 4.9 mV (vdd_if, common mode), and the series
switches 9 to 24 mV of cascodes with 145 mV or more. The headroom bench leaves these switches out,
since they run in triode, and the power-down bench prints their drops. The reference follower is
10 um wide, so iref sits 155 mV or more under vdd and a PMOS reference source on the chain's
supply can feed it; the power-down bench feeds it from such a mirror. The record "Power-down
plan" and the design review, section "Review of the power-down plan", give the plan and its
review.

**RF balun.** The pair's tail is far from an ideal current source at 2.45 GHz. Through its
admittance the driven device xm1 carries 5 to 8 % more signal current than the reference device
xm2, which equal loads pass on as 0.4 to 0.65 dB of gain imbalance (schematic, ff_hot to ss_hot).
An ideal tail source would leave 0.08 dB, with 4 to 7 degrees of phase error. The reference
side's load is therefore 270 ohm against the driven side's 250 ohm (9 % longer poly), and in the
drawn core both outputs' tracks share one span of the channel, so they carry equal wiring. The
chain then gives 0.08 to 0.32 dB over the corners and at most 0.39 dB in any of the 20 mismatch
samples, and the phase error stays under 2.2 degrees.

**LO balun.** The LO reaches the driven gate through a MIM divider that passes about 0.7 of it,
and a 60-finger pair steers the whole 3 mA tail with that. The gate level is a narrow NMOS
diode's VGS plus a poly drop at 0.55 of its feed from vdd, so it follows about two thirds of the
threshold and a third of vdd, and the driven device keeps its VDSAT plus 50 mV on the LO crest,
where its gate rises while its drain falls by the whole tail current. The driven device's Cgd
feeds its gate forward into outn, a lag on that side: the schematic gave 3.4 to 6.0 degrees of
phase error at the switch gates (6.0 at ff_cold) and the drawn cell 4.8 to 7.1. A 9 um MIM from
the tail to vss, 0.12 pF, gives the driven side an equal lead. A sweep of its side from 6 to
12 um on the extracted cell at the five corners put 9 um in the middle of the spread.

**I/Q divider.** The latches' clock devices stand on vss without a tail, because at ss_cold a
tail under them would leave the clock about 80 mV. A diode at the bank's 100 uA sets their gate
level through 2.6 kohm feeds, so a latch carries about 1.3 mA at rest and more with the clock
running. A clock device without a tail answers its own gate alone, and the LO balun's two outputs
differ by 1.3 to 1.7 times at 2 f_LO, which put 2.3 to 4.7 degrees of quadrature error into the
first cut. A tailed clock amplifier between them passes only the difference. The buffers (1.4 mA
each) drive the quads through their coupling MIMs, and a switch under each tail, driven by en,
stops their leakage with en low. The benches start the latch loop with a 100 ps pulse, since a
noiseless transient never leaves its balanced state. The record "I/Q mode plan" and the design
review, section "Review of the I/Q plan", give the plan and its review, and the record "Divider
start" the start-up runs.

**Bleed ratio.** The mixer bleeds b = 0.55 of its 2 mA tail. Nine diode fingers and twelve
source fingers 3 % wider set it, and the tail and bleed diodes take 400 uA each from four copies
in the bias bank, which gives b a sigma of about 0.011. The datasheet, section Bleed ratio,
derives the bounds 0.49 and 0.61, and the row bleed_ratio holds every mismatch sample between
them.

**Bias.** Every output is a wide-swing cascode mirror of the 100 uA bench reference. A reference
whose mirror gate is its own cascode's drain needs the mirror VGS to span two VDSATs and their
margins, which the low threshold at ff_hot does not give. The NMOS reference therefore drives its
mirror gates through a source follower, and the PMOS reference sets its mirror gates one 0.2 V
resistor drop above its cascode's drain, with a separate 20 uA through the resistor. Both cascode
levels come from narrow diodes at the reference current, which follow VDSAT over the corners.
Each of the two loops has a MIM at its reference node and settles with at most 12 % overshoot
after a 10 % step (row bias_reference_step). The mixer's gate-level feed and the LNA's feed have
no cascode: their nodes leave room for one VSDSAT and its margin only.

**LNA bias loop.** The LNA's replica is four fingers of M1 and M2 fed 387.5 uA by the bias
bank. It sits under a copy of the cascode device and a PMOS level shift, so it sees the main
device's VDS from 1.08 to 1.32 V. That loop has a second, off state. A 320 kohm resistor from the
replica drain node to ground and a stack of three narrow NMOS devices each lift the loop out of
it, and the startup bench shows the LNA reaching its current from a supply ramp at every corner.
The lna_loop bench opens the loop inside the chain by two current injections, and a 1 kohm
resistor under the 4 pF bias bypass keeps its phase margin above 60 degrees; with the feed
uncascoded it is 96 degrees or more.

**Model.** `model/nemix.va` carries the input resistance, the LNA and balun gains, the mixer as
a transconductance a1 vg + a3 vg^3 commutated by tanh(v(lo_in) / vlo_k), a second-order term and
an offset after the commutation, the IF output resistance and capacitance, and input-referred
white and flicker noise. The model bench (`nemix/model.py`) reads every parameter from block runs
at the corner and runs the model beside the transistor chain; they agree within 0.32 dB. The
datasheet gives the equations, the parameters at each corner and the records that `make records`
runs on the model.

**Known weak points.** Figures from the CI run above unless a line names another run.

| figure | limit | worst | cause |
|---|---|---|---|
| conversion gain (project row conv_gain_margin) | at least 18 dB | 18.61 dB at ss_hot | the quad commutates over +-100 to +-125 mV against 213 to 265 mV of LO at the gates; more LO costs the switches' crest margin at 1.08 V; the drawn LO balun's output wiring took 0.2 to 0.3 dB |
| LO balun output wiring (no row) | 10 fF estimated | 67 and 66 fF on outp and outn | both output tracks span the pair's row to the port edge; the LO at the switch gates is about 7 % lower than with the schematic block |
| LO balun gain imbalance at the switch gates (no row) | none | 1.6 to 2.1 dB | the single-ended drive of the active balun; the quad's hard switching makes the swing's imbalance matter little, and the phase row holds at 2.1 degrees or less |
| RF pair drain node (budget) | at most 60 fF | pole at 7.75 GHz at ff_hot, 57.8 fF of wiring (development run of the drain_node bench, 2026-12-25) | the devices alone hold more than the budget (pending, record "RF pair drain node") |
| DSB noise figure at 100 kHz (stretch) | at most 12 dB | 14.6 dB at ss_hot | the switches' flicker noise passed at r = 0.47 to 0.61 of its balanced transfer (pending) |
| IIP2 (stretch), every sample | at least +30 dBm | 22.3 dBm at tt, 10 of 20 samples reach it | LO still coupled into the RF path of the drawn core (mix_lo_p to mix_rf_n, 1.8 fF) and mismatch (pending) |
| carrier desense | at most 1 dB | 0.80 dB at ss_cold | about 0.1 dB more at the worst carrier phase, which lies between the bench's two (review case P6) |
| stack margin with the -30 dBm carrier (no row) | 50 mV | 25 mV, RF pair at ss_cold, part of each LO period, before power-down (not run again) | the carrier's RF swing and IF DC; the stack row holds without it (review cases P2 to P4) |
| least VDS - VDSAT (project row stack_headroom) | at least 50 mV | 51.1 mV at ss_hot | bias bank cascodes and mirrors near 60 mV at several corners leave little for a wider spread; the lower iref and the series switches took 2 to 3 mV (review case D1) |
| supply power against the design before power-down (no row) | not to grow | 15.70 against 15.59 mW at tt | the lower iref level moves every mirror copy about 0.7 % up, to its design current; the power-down devices draw nothing with en high |
| off current at ff_hot | at most 10 uA | 7.96 uA | leakage, mostly the 640 um vdd_if switch, the LNA's M1 under M2 whose gate is at vdd, and the LO balun's tail |
| LNA stability, least mu | at least 1 | 1.40 at ff_cold | the 8 nH drain coil at the 100 MHz end of the sweep |
| I/Q supply power (row iq_supply_power) | at most 30 mW, 25 mW the aim | 28.5 mW at tt | the divider draws about 8 mA with its references: 1.8 mA in the clock amplifier, about 1.8 mA a latch with the clock running and 1.4 mA a buffer (pending) |
| I/Q core and divider drawn (no row) | | not drawn | both are schematics with estimated wire loads; the drawn single core reads 3.0 dB under its schematic at ss_hot, and a drawn I/Q core that lost as much would read about 16.6 dB there |
| divider tails (no row) | design currents | 8 to 23 % low at tt and ss | the tails sit at a lower VDS than their diode; the buffers' swing follows, and divider_range reads it |
| divider with lo2_in absent (no row) | | free-running at 2.03 to 2.38 GHz at the cold corners and in one of two samples at tt | the latch loop, half on with the clock still, oscillates where its loop gain allows; static at the hot corners (record "Divider start") |
| I/Q off current at ff_hot | at most 10 uA | 8.6 uA | nemix's leakage and the second mixer's; the divider's tails are switched |

At ss_cold ngspice finds the whole top's operating point only by its transient fallback, in every
bench that runs the top there with en high and in samples 7, 16 and 18 of the mismatch runs (CI
run of commit 3086d17). At ss_hot, ff_cold and tt gmin stepping fails in some benches and source
stepping finds the point. The plain decks take the fallback's point, which signoff notes, and
their figures at ss_cold agree with the design before the RF balun's change (s11 -21.27 against
-21.28 dB, the chain's gain 24.31 dB both times). The model and stack scripts take it only as the
start of a second, plain Newton solution, which must converge by itself. A 1 Tohm shunt on every
node (the `rshunt` option) lets source stepping finish in some cases where it otherwise failed.

## Layout

nemix_core (the RF balun, the mixer and the four coupling MIMs) is drawn by `layout/core.py` from
kit PCells that `layout/pcells.py` generates one at a time in KLayout's Python (`$PYTHON_EXE`, by
default `/opt/eda/bin/python3`). Both read every size from `cells/core.sp`, `cells/rf_balun.sp` and
`cells/mixer.sp` when they run, and place each device by its instance name in the groups of
`layout/floorplan.py`. A name listed k times in a group is drawn as k equal parallel units, which
LVS merges. A resized device needs no edit, and an added device needs its name in a group.

The NMOS devices sit in one row under a routing channel, with the PMOS bleed devices and the
resistors in a mirrored row above it, so every gate faces the channel. Each net has one Metal4
track in the channel. Row A reaches it on Metal3 and row B on Metal5, and both plates of every MIM
come in on TopMetal1. The balun MIMs and the mixer's 0.6 pF tail-mirror MIM sit below row A, the
coupling MIMs above row B. A substrate
tie runs along the outer edge of each row.

| group | drawn as |
|---|---|
| mixer RF pair xm1/xm2 | two units each, ABBA, with a dummy at each end |
| switch quad xs1 to xs4 | two units each, xs1 xs2 xs4 xs3 xs3 xs4 xs2 xs1, dummies at the ends; the four centroids coincide and each LO net drives one outer and one inner unit on each side |
| mixer loads, balun loads | two parallel halves each, ABBA, dummy resistors at the ends |
| bleed sources xmbp/xmbn | two units each, interleaved about the diode xmbd (P N D N P), dummies and an ntap1 at each end, one NWell |
| balun pair | two units each, ABBA, next to its tail mirror |

Dummies have every terminal on the group's rail and are dropped by LVS. `make layout-plot` draws
`doc/plots/core_layout.png`.

`signoff run signoff/core.toml` signs the core off alone: DRC with no error, an LVS match, a
capacitance-only extraction, the balun bench `benches/core_balun.sp` at the five corners, and the
planted layout fault (a missing gate contact on one switch, which LVS catches). It ends in
`SIGNOFF PASS` (CI run above). `make rules` runs our own LU.b and wide-line spacing check on
the same GDS, with no violation.

| figure | limit | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| RF balun gain imbalance, core alone, extracted | at most 1 dB | 0.21 dB | 0.35 dB | 0.34 dB | 0.25 dB | 0.10 dB |

The core-alone figures come from a development run of `signoff run signoff/core.toml` on the
changed RF balun (2026-12-25), which ended in `SIGNOFF PASS`.

The core measures 201.5 um by 156.1 um (31,451 um2 in signoff's figure). Its extracted wiring
capacitance is 822 fF in all, of which 57.8 fF and 55.7 fF are on the mixer's RF pair drain nodes,
against 5 fF that the schematic estimated. The RF balun's two outputs share one span of the
channel, so their tracks are equally long and carry 54.3 fF and 54.1 fF. The drain nets take the lowest tracks of the channel
with clear space above them (record "RF pair drain node"). The LO nets take lanes of their own at
the top of the channel, 2 um clear of the rest, since LO coupled into the RF path read as a
second-order term at the IF (record "Second-order term of the core"). The extracted netlist is flat: devices are renumbered
finger by finger (X0, X1 and so on) and inner nets are flattened with an underscore
(xmixer_drain_p). Net probes reach it, device probes do not, so the headroom and bleed benches
(`nemix/stack.py`) read the extracted netlist and find each finger by the nets it sits on.

![nemix_core](doc/plots/core_layout.png)

The LO balun is drawn by `layout/lo_balun.py` with the same machinery and its own groups in
`layout/floorplan.py`. Row A holds the pair as two units each, ABBA with a dummy at each end,
then the tail xmt and its diode xmd side by side and the level diode. Row B holds the loads as two
halves each, interleaved with dummies at the ends, over the pair, then the poly resistors. outp
and outn share one span of the channel, so their tracks are equally long and their port labels
sit at the same edge. The MIMs take the two sides in the order that gave the smallest cell.

`signoff run signoff/lo_balun.toml` signs the LO balun off alone: DRC with no error, an LVS
match, a capacitance-only extraction, the bench `benches/lo_drive.sp` at the five corners, and
the planted fault. The bench drives the extracted balun from a 0 dBm source behind 50 ohm at
2.45 GHz, with the top's 80 fF pad and 20 fF wire estimates, a bench 100 uA into ibias and
vdd_sw tied to vdd. Each output feeds a 25 um MIM to a switch-gate node loaded as in the mixer:
two switch gates of 64 um, the 23 kohm feed from a copy of the mixer's LO gate divider, and
current sinks in place of the RF pair. `nemix.post lo_drive` fits each switch-gate voltage at
f_LO over the last 49 LO periods of 40 ns and prints the deviation from 180 degrees. The run
ends in `SIGNOFF PASS`, and `make rules` finds no violation in the cell.

| figure | limit | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| LO balun phase error at the switch gates, extracted | at most 6 deg | 0.55 | 1.39 | 1.09 | 2.12 | 0.47 |
| LO balun gain imbalance at the switch gates (no row) | | 1.86 dB | 1.92 dB | 2.13 dB | 1.90 dB | 1.64 dB |
| LO at the switch gates, peak differential (no row) | | 267 mV | 238 mV | 287 mV | 297 mV | 251 mV |

The LO balun measures 122.4 um by 147.0 um (17,990 um2 in signoff's figure), with 370 fF of
extracted wiring capacitance: 143 fF on the tail, 67 fF on outp and 66 fF on outn (10 fF each was
estimated), and 6 fF between the two outputs. In the chain at tt the differential LO at the switch
gates is 239 mV with the extracted balun, against 256 mV with the schematic block in a
development run, and the conversion gain 21.8 dB against 21.9 dB; at ss_hot the chain gives
18.6 dB against the 18 dB project row. The lo_drive bench loads the balun with the switches
alone, so its LO figures lie above the chain's.

Both drawn blocks have a LEF abstract (`make lef`): Magic reads the GDS and writes the outline,
every port as a pin on its metal with its direction and use, and an obstruction over each metal
layer used inside. Each block's configuration names its LEF, and signoff's lef check passed on
both in the CI run above.

| block | size | LEF pins |
|---|---|---|
| nemix_core | 201.6 by 156.1 um | vdd, vdd_sw, vdd_if (power), vss (ground), rf, lo_p, lo_n, ib_rfb, ib_mix, ib_bleed, ib_gate (inputs), if_p, if_n (outputs) |
| lo_balun | 122.4 by 147.0 um | vdd, vdd_sw (power), vss (ground), in, ibias (inputs), outp, outn (outputs) |

Every pin is on Metal4 but vss, which is on the substrate tie's Metal1.

![lo_balun](doc/plots/lo_balun_layout.png)

## CPU cost

One ngspice thread a run. The CPU seconds a run come from the run folders of CI runs (first file
to last), on 8 cores shared by all runs, so they include some waiting. The chain costs about 1.0
CPU-s per simulated ns with both drawn blocks extracted, and the I/Q chain 1.2.

| bench | simulated | CPU-s a run at tt | runs in CI | CPU-min in CI |
|---|---|---|---|---|
| chain | 120 ns | 125 | 5, and 1 for each of two planted faults | 10 |
| chain_carrier | 120 ns without the carrier, 300 ns each in phase and in quadrature | 733 | 5 | 60 |
| compression | 1210 ns | 1088 | 5 | 90 |
| offset | 20 ns | 25 | 100 | 40 |
| bleed | operating point | 11 | 100 | 9.5 |
| headroom | 120 ns, every finger saved | 121 | 5 | 10 |
| model | AC, 90 ns mixer block, AC and .noise, 61 ns switch step, 120 ns chain and model | 278 | 5 | 22 |
| model_iip2 | AC, 90 ns mixer block, AC and .noise, 230 ns beat, 1 us of the model | 291 (first sample) | 20 | 99 |
| power_down | 12 us, LO and RF at rest | 45 | 5, and 5 for its planted fault | 4.4 and about 4 |
| lo_drive (LO balun alone) | 40 ns | 18 | 5 | 1.5 |
| lna, lna_stability, lna_loop, mixer_tail_loop, balun, startup, bias | AC, 3 us, 2 us | 1 to 16 | 35 | 5 |
| balun, 20 mismatch samples at each corner | AC | 3.7 (6.2 at ss_cold) | 100 | 6.9 |
| iq_chain | 120 ns | 144 | 5 | 12 |
| divider | seven steps of 20 ns | 120 | 5, and 5 for its planted fault | 10 and 10 |
| divider_nominal | 20 ns | 15 | 20 | 5 |
| lna_iq, iq_off | AC and .noise, 1 us with en low | 2 | 10 | 0.3 |

The rows of the I/Q benches come from the CI run of commit 988de14, the balun's mismatch samples
from a development run of the balun bench on 8 cores (2026-12-25; 6.9 CPU-minutes in the CI run
of commit 9716b15, which took 53 minutes and about 379 CPU-minutes), and the others from the CI run
of commit 36760a6 before the I/Q mode. With the I/Q mode the CI run took 55 minutes on 8 cores (389
CPU-minutes), the spec check of `signoff/nemix.toml` 49 of them, which misses CI's 30-minute aim
by 25 minutes; a second run, of commit 461ed25, took 50 minutes and 337 CPU-minutes. Before the
I/Q mode it took 52 to 60 minutes. The extracted LO balun adds 173
finger-level devices to every chain deck, and the chain benches run 25 to 45 % longer than with
the schematic block (the CI run of commit 0c13510 took 37 minutes and 250 CPU-minutes). `make
records` takes about 15 minutes on one core and `make crossings` about 10 minutes on 8 cores.
`make records-iip2` (200 samples) would take about 16 CPU-hours and was not run on this design.

## References

- T.-S. Lim, J.-H. Ko, H.-B. Jung, H.-S. Kim, "Design of a LNA-Mixer with on-chip balun for
  2.45 GHz RFID Applications" (in Korean), Trans. KIEE, 2007: the PCSNIM LNA (section 3), the
  current-bleeding Gilbert mixer (section 4) and the active balun (section 5).
- H.-J. Choi, J.-K. Choi, T.-S. Kim, D.-H. Park, H.-S. Kim, "A Design of Low Frequency Noise
  Figure Improvement of RF Circuit for Direct Conversion Receiver" (in Korean), 2009: flicker
  noise in the switching stage.
