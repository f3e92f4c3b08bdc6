# nemix

nemix is a 2.45 GHz direct-conversion receive front end for the reader radio of a microwave RFID
chip. It takes the tag's backscatter from a 50 ohm antenna port to a differential baseband IF, on
IHP SG13G2 sg13_lv MOS at 1.2 V (1.08 to 1.32 V, -40 to 85 C). Its mixer bleeds part of the RF
pair current through PMOS sources, so the switch quad and the loads carry only half of the tail
current. That is what leaves the stack its headroom at 1.08 V.

```
             Lg, Ls, Ld (coil models, Q = 12)
rf_in --[ lna ]----[ rf_balun ]==Cc==[ mixer ]==> if_p, if_n   (10 kohm || 0.5 pF each)
                   '--------- nemix_core ---------'
                                        ^^ Cc
lo_in --[ lo_balun ]===================''
iref  --[ bias ]--> 100 uA references to lna, rf_balun, lo_balun and mixer
```

Every block is a SPICE subcircuit of its own in `cells/`, sized from gm/ID tables of the kit's
devices. Every connection between blocks is AC-coupled through MIM capacitors, and each block
sets its own DC levels. No MOS instance gives as, ad, ps or pd: the kit's model then computes the
junction areas and perimeters from w and ng for its own finger layout, so every device gives its
real finger count.

## Results

From `signoff run signoff/nemix.toml` on 2026-12-23, on the schematic netlist of every block
(nemix_core is not drawn yet), with estimated wire loads. Corners as in the specification: tt
(1.2 V, 27 C), ss_hot (1.08 V, 85 C), ss_cold (1.08 V, -40 C), ff_cold (1.32 V, -40 C).

| figure | limit | tt | worst | at | source |
|---|---|---|---|---|---|
| conversion gain, RF 2.46 GHz, IF 10 MHz | at least 15 dB | 22.3 dB | 19.2 dB | ss_hot | schematic |
| S11, 2.4 to 2.5 GHz | at most -8 dB | -21.9 dB | -21.4 dB | ss_cold | schematic |
| LNA noise figure, 2.4 to 2.5 GHz, .noise | at most 4 dB | 1.94 dB | 2.34 dB | ss_hot | schematic |
| RF balun gain imbalance, 2.45 GHz | at most 1 dB | 0.46 dB | 0.61 dB | ss_hot | schematic |
| RF balun phase error, 2.45 GHz | at most 6 deg | 0.99 deg | 1.64 deg | ff_cold | schematic |
| IF DC offset sigma, 20 samples | at most 10 mV | 4.3 mV | 4.6 mV | ss_hot | schematic |
| input 1 dB compression | at least -30 dBm | -24.8 dBm | -27.1 dBm | ff_cold | schematic |
| supply power, LO running | at most 25 mW | 14.7 mW | | tt only | schematic |
| LNA stability, least mu over 0.1 to 10 GHz | at least 1 | 2.22 | 2.15 | ff_cold | schematic |
| model against transistors, conversion gain | at most 1 dB | not built | | | model |
| DSB noise figure at 100 kHz (stretch) | at most 12 dB | not built | | | model |
| IIP2 (stretch) | at least +30 dBm | not built | | | model |

The project adds rows of its own in `signoff/nemix.toml`, from the same run:

| figure | limit | tt | worst | at | source |
|---|---|---|---|---|---|
| least VDS - VDSAT of every tail, pair, switch, cascode, bleed and bias device | at least 50 mV at ss_cold | | 51.4 mV | ss_cold | schematic |
| LNA current, chain operating point | 3.6 to 4.4 mA | 4.07 mA | 4.09 mA | ff_cold | schematic |
| LNA current 2.9 us after a supply ramp from 0 V | 3.6 to 4.4 mA | 4.07 mA | 4.00 mA | ss_cold | schematic |
| bias mirror output resistance, each output | at least 100 kohm | 182 kohm | 130 kohm | ss_hot | schematic |

Only a run whose last line is `SIGNOFF PASS` is signed off. Today the run ends in `SIGNOFF OPEN`:
what it fails is on `signoff/pending`, which CI prints. The model rows and everything that needs
the drawn core are there.

## Getting started

The project needs `signoff`, the sign-off command installed on this machine, with ngspice 45, the
IHP SG13G2 kit under `$PDK_ROOT` and Python 3.11. Each of these two commands installs the Python
packages it needs first:

```
make chain     # the whole chain at typical, through signoff
make test      # the measurement tests
```

`make layout` draws the core into `build/gds/nemix_core.gds`, which `make signoff` needs (see
Layout below). `make signoff` runs `signoff run` on every configuration in `signoff/`, and `make gmid` writes the
gm/ID tables to `build/gmid/`. `python3 tools/gmid.py size nmos --l 0.13 --gmid 12 --id 4e-3`
prints a device's width and operating point from them. `bash .ci/run` is what CI runs.

| folder | contents |
|---|---|
| `cells/` | one block a file, and the chain top `nemix.sp` |
| `benches/` | ngspice decks, one a bench; `netlist.sp` includes the cells |
| `nemix/` | the measurements that turn each bench's vectors into figures |
| `layout/` | the core layout: kit PCells, floorplan groups read against the schematic, the gdstk script |
| `tools/` | gm/ID tables, the layout plot |
| `signoff/` | the configuration, the copied lock and the pending list |
| `tests/` | tests of the measurements, cases in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | datasheet with its plots (made by `tools/plots.py`), design review table, failure notes |

## Design notes

**Mixer levels.** The RF gate level comes from a narrow copy of an RF pair finger (1.2 um at
100 uA), whose VGS exceeds the pair's by about the tail's VDSAT plus 60 mV at every corner. The
tail therefore sits just above saturation whatever the supply, and its mirror diode sits under a
copy of the RF pair on the same level, so its VDS follows the tail's. The LO gate level divides
the span from the RF gate level to vdd at 0.81, so the supply above 1.08 V goes to the switches,
which lose their VDS on every LO crest. The chain's headroom bench reads every device of the
mixer over the LO window with the LO running.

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
after a 10 % step (row bias_reference_step). The mixer's gate-level feed has no cascode.

**LNA bias loop.** The LNA's replica is four fingers of M1 and M2 fed 387.5 uA by the bias
bank. It sits under a copy of the cascode device and a PMOS level shift, so it sees the main
device's VDS from 1.08 to 1.32 V. That loop has a second, off state. A 320 kohm resistor from the
replica drain node to ground and a stack of three narrow NMOS devices each lift the loop out of
it, and the startup bench shows the LNA reaching its current from a supply ramp at every corner.
The lna_loop bench opens the loop inside the chain by two current injections, and a 1 kohm
resistor under the 4 pF bias bypass keeps its phase margin above 60 degrees.

**Known weak points.**
- The mixer gives 3.7 to 8.6 dB from its gates to the IF on the extracted core, well under the
  10 dB budgeted. The RF pair drain node carries about 180 fF at 2.45 GHz, three times its
  budget, and the LO reaches the switch gates at 260 to 380 mV peak differential. More LO drive
  costs switch margin at ff_cold. The chain keeps 1.6 dB of margin at ss_hot.
- Two devices stay under 50 mV of VDS - VDSAT (row stack_headroom, out of reach). The mixer's
  tail copy xmtr is in triode at every corner but ss_cold, -114 mV at ff_hot, where the tail then
  runs about 6 % high. The LNA's bias output lacks room at ss_hot, -28 mV on its cascode.
- At ss_cold, and in some benches at ss_hot, ff_cold and tt, gmin stepping fails and ngspice
  finds the operating point by source stepping. No bench falls back to a transient operating
  point.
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
come in on TopMetal1. The balun MIMs sit below row A and the coupling MIMs above row B. A substrate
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
capacitance-only extraction, and the balun bench `benches/core_balun.sp` at the five corners.

| figure | limit | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| RF balun gain imbalance, core alone, extracted | at most 1 dB | 0.62 dB | 0.75 dB | 0.69 dB | 0.63 dB | 0.53 dB |

The core measures 171.9 um by 128.2 um. Its extracted wiring capacitance is 543 fF in all, of which
41 fF and 44 fF are on the mixer's RF drain nodes. The extracted netlist is flat: devices are
renumbered finger by finger (X0, X1 and so on) and inner nets are flattened with an underscore
(xmixer_drain_p). Net probes such as `v(xdut.xcore.xmixer.drain_p)` still reach it, but device
probes such as `@n.xdut.xcore.xmixer.xs1.nsg13_lv_nmos[vds]` do not, so a bench that reads
operating points of core devices must run with `--schematic`.

## CPU cost

One ngspice thread a run, measured by `signoff sim signoff/nemix.toml BENCH --corner tt` on this
machine. The chain costs about 0.14 CPU-s per simulated ns.

| bench | simulated | CPU-s a run at tt | runs in CI | CPU-min in CI |
|---|---|---|---|---|
| chain | 120 ns | 17 | 4, and 1 for the planted fault | 1.4 |
| compression | 1540 ns | 143 | 4 | 9.5 |
| offset | 20 ns | 2.7 | 80 | 3.6 |
| lna, lna_stability, balun | AC | 2 | 12 | 0.4 |
| lna_loop | AC, two sweeps | 2.5 | 5 | 0.2 |
| bias, startup | AC, 3 us | 2 | 8 | 0.3 |

A whole `signoff run signoff/nemix.toml` took about 4 minutes on 8 cores.

## References

- T.-S. Lim, J.-H. Ko, H.-B. Jung, H.-S. Kim, "Design of a LNA-Mixer with on-chip balun for
  2.45 GHz RFID Applications" (in Korean), Trans. KIEE, 2007: the PCSNIM LNA (section 3), the
  current-bleeding Gilbert mixer (section 4) and the active balun (section 5).
- H.-J. Choi, J.-K. Choi, T.-S. Kim, D.-H. Park, H.-S. Kim, "A Design of Low Frequency Noise
  Figure Improvement of RF Circuit for Direct Conversion Receiver" (in Korean), 2009: flicker
  noise in the switching stage.
