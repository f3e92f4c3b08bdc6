# nemix

nemix is a 2.45 GHz direct-conversion receive front end for the reader radio of a microwave RFID
chip. It takes the tag's backscatter from a 50 ohm antenna port to a differential baseband IF, on
IHP SG13G2 sg13_lv MOS at 1.2 V (1.08 to 1.32 V, -40 to 85 C). Its mixer bleeds part of the RF
pair current through PMOS sources, so the switch quad and the loads carry less than half of the
tail current. That is what leaves the stack its headroom at 1.08 V.

```
             Lg, Ls, Ld (coil models, Q = 12)
rf_in --[ lna ]----[ rf_balun ]==Cc==[ mixer ]==> if_p, if_n   (10 kohm || 0.5 pF each)
                   '--------- nemix_core ---------'
                                        ^^ Cc
lo_in --[ lo_balun ]===================''
iref  --[ bias ]--> mirrored references to lna, rf_balun, lo_balun and mixer
```

Every block is a SPICE subcircuit of its own in `cells/`, sized from gm/ID tables of the kit's
devices. Every connection between blocks is AC-coupled through MIM capacitors, and each block
sets its own DC levels. No MOS instance gives as, ad, ps or pd: the kit's model then computes the
junction areas and perimeters from w and ng for its own finger layout, so every device gives its
real finger count.

## Results

From `signoff run signoff/nemix.toml` on 2026-12-24 in the working tree (its spec check took 19
minutes on 8 cores). Every chain bench simulates the extracted netlist of nemix_core (the RF
balun, the mixer and their coupling MIMs), while the LNA, the LO balun and the bias bank stay
schematics with estimated wire loads. signoff labels such a run "schematic" in its table, since
part of the chain is not drawn. The LNA rows judge the schematic LNA loaded by the extracted
core. The model rows come from the Verilog-A model, whose parameters the model bench reads from
block runs of the same netlists at the same corner. Corners as in the specification: tt (1.2 V,
27 C), ss_hot (1.08 V, 85 C), ss_cold (1.08 V, -40 C), ff_cold (1.32 V, -40 C) and ff_hot
(1.32 V, 85 C, low-R resistors, high-C MIM). The datasheet (`doc/datasheet.rst`) gives every
row at every corner.

That run was made before three late changes: the mixer's LO divider went from 0.845 to 0.83, b
from 0.53 to 0.55, and the RF pair drain nets moved to the lowest tracks of the core's channel.
The tables below were not made again with them. The CI run of the changed design passed every
row, and shorter runs read 19.76 dB of conversion gain at tt, 16.23 dB at ss_hot and -23.8 dBm of
IP1dB at ff_cold (`signoff sim signoff/nemix.toml chain` and `compression`, extracted core).

| figure | limit | tt | worst | at | source |
|---|---|---|---|---|---|
| conversion gain, RF 2.46 GHz, IF 10 MHz | at least 15 dB | 19.69 dB | 16.15 dB | ss_hot | extracted core |
| S11, 2.4 to 2.5 GHz | at most -8 dB | -21.6 dB | -21.2 dB | ss_cold | schematic LNA, extracted core |
| LNA noise figure, 2.4 to 2.5 GHz, .noise | at most 4 dB | 1.94 dB | 2.34 dB | ss_hot | schematic LNA, extracted core |
| RF balun gain imbalance, 2.45 GHz | at most 1 dB | 0.72 dB | 0.85 dB | ss_hot | extracted core |
| RF balun phase error, 2.45 GHz | at most 6 deg | 0.18 deg | 1.18 deg | ss_hot | extracted core |
| IF DC offset sigma, 20 samples | at most 10 mV | 3.28 mV | 3.33 mV | ff_cold | extracted core |
| input 1 dB compression | at least -30 dBm | -23.1 dBm | -24.4 dBm | ss_cold | extracted core |
| supply power, LO running | at most 25 mW | 15.6 mW | | tt only | extracted core |
| LNA stability, least mu over 0.1 to 10 GHz | at least 1 | 1.41 | 1.40 | ff_cold | schematic LNA, extracted core |
| LNA bias loop phase margin | at least 45 deg | 97.4 deg | 96.3 deg | ff_cold | schematic LNA, extracted core |
| LNA current 2.9 us after a supply ramp from 0 V | 3.6 to 4.4 mA | 3.97 mA | 3.89 mA | ss_hot | schematic LNA, extracted core |
| model against transistors, conversion gain | at most 1 dB | 0.24 dB | 0.31 dB | ss_cold | model against extracted core |
| DSB noise figure at 100 kHz (stretch) | at most 12 dB | 18.4 dB | 22.0 dB | ss_hot | model, an estimate; missed |
| IIP2 (stretch), 20 samples at tt | at least +30 dBm | 17.8 to 38.4 dBm, mean 24.2 | 17.8 dBm | tt | model per mismatch sample, from CI's run on a clean clone; missed |

The project adds rows of its own in `signoff/nemix.toml`, from the same run:

| figure | limit | tt | worst | at | source |
|---|---|---|---|---|---|
| least VDS - VDSAT of every tail, pair, switch, cascode, bleed and bias device over the LO window | at least 50 mV | 62.7 mV | 52.4 mV | ss_cold | extracted core |
| bleed ratio, every sample of the 20-sample mismatch run | 0.47 to 0.61 | 0.51 to 0.56 | 0.50 to 0.58 | ff_hot, ss_cold | extracted core |
| bias mirror output resistance, each cascoded copy | at least 100 kohm | 210 kohm | 168 kohm | ss_hot | schematic bias |
| overshoot of the bias references after a 10 % step | at most 20 % | 8.3 % | 12.1 % | ff_cold | schematic bias |
| LNA current, chain operating point | 3.6 to 4.4 mA | 3.97 mA | 3.89 mA | ss_hot | schematic LNA, extracted core |

The least headroom is the bias bank's bleed sinks at ss_cold (52.4 mV); at ss_hot it is the RF
balun's feed cascode (53.8 mV), at ff_hot the LNA's M2 replica (57.4 mV). The bias bank's two
uncascoded feeds, printed apart from the output-resistance row, give 35 to 102 kohm (mixer gate
level) and 41 to 110 kohm per reference copy (LNA) over the corners.

`signoff run signoff/core.toml` signs the drawn core off alone and ends in `SIGNOFF PASS` (see
Layout). In the run of `signoff/nemix.toml` above every row passed, and the faults check failed:
the two planted faults built their layouts at once and the kit's PCell library lost a temporary
file between them, so the second build broke. Each PCell run now has a temporary folder of its
own. The stretch rows are printed and gate nothing. What is still open is on `signoff/pending`,
which CI prints. Only a run whose last line is `SIGNOFF PASS` is signed off.

Planted faults, each a patch in `tests/faults/` that signoff applies to a copy: the LO gates of
one switch pair crossed, and the width and length of both mixer loads swapped (which takes the
model's printed gain down with the transistors': 13.3 dB at tt in a patched copy), both caught
by the row function_typ; and, in the core's configuration, a missing gate contact on one
switch, caught by LVS.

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
| `make layout` | draws the core into `build/gds/nemix_core.gds`, which both configurations need |
| `make rules` | our own LU.b and wide-line spacing check on the drawn core |
| `make model` | compiles the Verilog-A model into `build/model/nemix.osdi`, which the model bench loads |
| `make signoff` | `signoff run` on every configuration in `signoff/` |
| `make records` | the model's long records at every corner, into `doc/records/` (outside CI) |
| `make records-iip2` | the model's IIP2 over 200 mismatch samples at tt, into `doc/records/` (outside CI) |
| `make crossings` | each block's shortest bench at the crossings, into `doc/crossings.rst` (outside CI) |
| `make plots`, `make layout-plot` | the datasheet curves from the last run, and the layout plot |
| `make gmid` | gm/ID tables in `build/gmid/`; `tools/gmid.py size nmos --l 0.13 --gmid 12 --id 4e-3` sizes a device from them |

`bash .ci/run` is what CI runs.

| folder | contents |
|---|---|
| `cells/` | one block a file, and the chain top `nemix.sp` |
| `benches/` | ngspice decks, one a bench; `netlist.sp` includes the cells |
| `nemix/` | the measurements that turn each bench's vectors into figures, the headroom bench and the model bench |
| `layout/` | the core layout: kit PCells, floorplan groups read against the schematic, the gdstk script |
| `model/` | the Verilog-A model of the chain |
| `tools/` | gm/ID tables, plots, the rule script, the crossings, the model's records, block currents |
| `signoff/` | the two configurations, the copied lock and the pending list |
| `tests/` | tests of the measurements and the rule script, cases in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | datasheet with its plots, design review table, failure notes, crossings, attempt records |

## Design notes

**Mixer levels.** The RF gate level comes from a narrow copy of an RF pair finger (1.15 um at
100 uA), whose VGS exceeds the pair's by about the tail's VDSAT plus 60 mV at every corner. The
tail therefore sits just above saturation whatever the supply, and its mirror diode sits under a
copy of the RF pair on the same level, so its VDS follows the tail's. The mirror gates hang 0.3 V
under the copy's drain (11 kohm and a one-finger diode that draws its current, with 0.6 pF
across), which keeps the copy saturated when hot. The LO gate level divides the span from the RF
gate level to vdd at 0.83, which keeps the switches clear on the LO crest at ff and the RF pair
clear at ss (record "Crossing at ff, 1.08 V, 85 C"). The headroom bench reads every device of the chain over the LO window with the
LO running.

**LO balun.** The LO reaches the driven gate through a MIM divider that passes about 0.7 of it,
and a 60-finger pair steers the whole 3 mA tail with that. The gate level is a narrow NMOS
diode's VGS plus a poly drop at 0.55 of its feed from vdd, so it follows about two thirds of the
threshold and a third of vdd, and the driven device keeps its VDSAT plus 50 mV on the LO crest,
where its gate rises while its drain falls by the whole tail current.

**Bleed ratio.** The mixer bleeds b = 0.53 of its 2 mA tail. Nine diode fingers and twelve
source fingers of one size set it, and the tail and bleed diodes take 400 uA each from four
copies in the bias bank, which gives b a sigma of 0.011 at tt. The datasheet, section Bleed
ratio, derives the bounds 0.47 and 0.61, and the row bleed_ratio holds every mismatch sample
between them.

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
at the corner and runs the model beside the transistor chain; they agree within 0.31 dB. The
datasheet gives the equations, the parameters at each corner and the records that `make records`
runs on the model.

**Known weak points.**
- The mixer gives 3.4 to 7.9 dB from its gates to the IF on the extracted core, well under the
  10 dB budgeted. The RF pair drain nodes carry 44 and 43 fF of extracted wiring on top of
  about 111 fF of the devices' own, against 60 fF budgeted for the whole node, so their pole sits
  at 9.05 to 9.79 GHz instead of above 9.8 GHz (pending, record "RF pair drain node"), and the LO reaches the switch gates at 255 to 332 mV peak
  differential. More LO drive costs switch margin at ff_cold. The chain keeps 1.3 dB of margin
  at ss_hot.
- The least headroom is 52.4 mV against the 50 mV of the project's row, and several mirrors sit
  near 60 mV, so little is left for a larger spread than the corners'.
- At the crossing ff, 1.08 V, 85 C the mixer keeps 54.5 mV (its tail) after the LO divider went
  to 0.83 and b to 0.55.
- The DSB noise figure estimate at 100 kHz, 16 to 22 dB, misses the 12 dB stretch row: the
  switches' flicker noise dominates there, and the estimate holds the quad balanced all the time.
- The model's IIP2 reads 23.7 dBm on average over 200 mismatch samples against the +30 dBm
  stretch row, and 12 samples reach it. A systematic second-order term of about -0.24 mA/V^2 sets
  the mean.
- At ss_cold, and in some benches at ss_hot, ff_cold and tt, gmin stepping fails and ngspice
  finds the operating point by source stepping. One mismatch sample at ss_cold needed a 1 Tohm
  shunt on every node (the `rshunt` option) to converge without a transient fallback.
- The 8 nH LNA drain coil leaves the least mu at 1.40, at the 100 MHz end of the sweep.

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
`SIGNOFF PASS` (run on 2026-12-24). `make rules` runs our own LU.b and wide-line spacing check on
the same GDS, with no violation.

| figure | limit | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| RF balun gain imbalance, core alone, extracted | at most 1 dB | 0.73 dB | 0.87 dB | 0.83 dB | 0.74 dB | 0.64 dB |

The core measures 181.5 um by 153.9 um (27,943 um2 in signoff's figure). Its extracted wiring
capacitance is 771 fF in all, of which 44.0 fF and 42.5 fF are on the mixer's RF pair drain nodes,
against 5 fF that the schematic estimated. The drain nets take the lowest tracks of the channel
with clear space above them (record "RF pair drain node"). The extracted netlist is flat: devices are renumbered
finger by finger (X0, X1 and so on) and inner nets are flattened with an underscore
(xmixer_drain_p). Net probes reach it, device probes do not, so the headroom and bleed benches
(`nemix/stack.py`) read the extracted netlist and find each finger by the nets it sits on.

![nemix_core](doc/plots/core_layout.png)

## CPU cost

One ngspice thread a run, measured by `signoff sim signoff/nemix.toml BENCH --corner tt` on this
machine with the extracted core. The chain costs about 0.5 CPU-s per simulated ns.

| bench | simulated | CPU-s a run at tt | runs in CI | CPU-min in CI |
|---|---|---|---|---|
| chain | 120 ns | 62 | 5, and 1 for each of the two planted faults | 7.2 |
| chain_carrier | three runs of 300 ns: no carrier, carrier in phase and in quadrature | 475 | 5 | 40 |
| compression | 1540 ns | about 900 | 5 | 75 |
| offset | 20 ns | 17.5 | 100 | 29 |
| bleed | operating point | 7.4 | 100 | 12 |
| headroom | 120 ns, every finger saved | 84 | 5 | 7 |
| model | AC, 360 ns mixer block, AC and .noise, 120 ns chain and model | about 190 (276 at ss_hot) | 5 | 19 |
| model_iip2 | AC, 90 ns mixer block, AC and .noise, 1 us of the model | about 50 | 20 | 17 |
| lna, lna_stability, lna_loop, mixer_tail_loop, balun, startup, bias | AC, 3 us, 2 us | 2 to 16 | 35 | 5.3 |

The spec check of `signoff/nemix.toml` took 19 minutes on 8 cores, and the core's configuration
about 30 seconds. Compression on the extracted core is most of it. `make records` takes about
15 minutes on one core, `make crossings` about 25, and `make records-iip2` about 25 on 8 cores.

## References

- T.-S. Lim, J.-H. Ko, H.-B. Jung, H.-S. Kim, "Design of a LNA-Mixer with on-chip balun for
  2.45 GHz RFID Applications" (in Korean), Trans. KIEE, 2007: the PCSNIM LNA (section 3), the
  current-bleeding Gilbert mixer (section 4) and the active balun (section 5).
- H.-J. Choi, J.-K. Choi, T.-S. Kim, D.-H. Park, H.-S. Kim, "A Design of Low Frequency Noise
  Figure Improvement of RF Circuit for Direct Conversion Receiver" (in Korean), 2009: flicker
  noise in the switching stage.
