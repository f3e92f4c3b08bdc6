Stack headroom, attempt 4: LO balun level, lifted tail copy, uncascoded LNA feed
================================================================================

Three devices missed 50 mV after attempt 3: the LO balun's driven device on the LO crest, the
mixer's tail copy xmtr, and the cascode of the LNA's bias feed. Each got a change of circuit
rather than of size. Run with ``signoff sim signoff/nemix.toml headroom --corner CORNER`` on the
extracted core at the five corners on 2026-12-24, after development runs of the LO balun and the
mixer's tail mirror alone (outside signoff, not kept) and schematic runs of the headroom bench
(``--schematic``).

LO balun
--------

On the crest the driven gate rises by the LO at the gate while its drain falls by the whole tail
current in the load. With the gates at vdd the device's margin is about its threshold less the
load drop less the gate swing, whatever the supply, and the spare supply at ff went to the tail.

- A MIM divider (2 pF series, 0.44 pF shunt) passes about 0.7 of the LO to the driven gate, and
  a pair of 60 fingers (gm/ID 15 at 1.5 mA) steers the whole tail with that.
- The gate level is one pair finger's VGS plus a poly drop, fed from vdd by a second poly
  resistor, so it falls with the threshold at ff.
- The tail runs at gm/ID 9 (VDSAT 0.20 V at tt) instead of 6.

The driven device keeps 109 mV at tt on the extracted core, against -115 mV before.

Tail copy
---------

The copy's drain was the mirror gate, one tail VGS up, while its source sits at the tail node;
when hot the difference fell under the copy's VDSAT.

- The mirror gates hang from the copy's drain through 11 kohm, and a one-finger diode at the
  mirror gates draws about 30 uA through it, which lifts the copy's drain about 0.3 V. Eleven
  diode fingers take the rest, so the tail still runs sixty fingers' worth.
- A 0.6 pF MIM across the resistor ties the two nodes above the mirror loop's crossover. Without
  it a 10 % step of the bank's current overshot by 23 to 34 % with 0.5 to 2 pF on the bank's
  output; with it by at most 6 %.
- A lift of 0.2 V (6 kohm) left the copy at -10 mV at ff_hot on the schematic core; 0.3 V leaves
  it 66 mV there on the extracted core. The bank's tail feed, whose node rises by the lift, keeps
  104 mV at ss_cold.

Mixer stack at ss_hot and ff_hot
--------------------------------

With the copy saturated the tail and the RF pair shared about 110 mV of margin at ss_hot, while
the switches kept over 140 mV there. The RF gate level diode went from 1.2 to 1.15 um and the LO
level divider from 0.81 to 0.845 of the span. At ss_hot the tail now keeps 59 mV and the RF pair
62 mV, and at ff_hot the switches 61 mV (schematic core). With 1.1 um and 0.81 the pair had kept
47 mV at ss_hot, and with 1.1 um and 0.90 the switches 32 mV at ff_hot.

LNA feed
--------

The top of the LNA's replica stack hangs from vdd by the M2 replica's VGS less a PMOS VSG and
leaves the feed 0.30 V at ss_hot. A cascoded feed needs two VSDSATs of 0.12 to 0.13 V and two
margins, 0.35 V; at ff_hot the M2 replica and the feed cascode together kept 94 mV, so no level
shift in the replica closes both corners. The feed is now one PMOS copy (2480 um by 0.5 um) with
no cascode. Its node does not move with vdd, and the replica loop holds it at a few hundred
ohms, so the copy's 19 kohm (73 kohm per reference copy at tt) costs little. The bias bench
prints it apart from the row bias_output_resistance (lna_feed_rout_kohm), as it does the
gate-level feed. The LNA bias loop's phase margin rose from 64 to 97 degrees at tt, since the
feed no longer raises the loop's gain.

Result
------

Least VDS - VDSAT over the LO window on the extracted core: 62.7 mV at tt, 53.7 mV at ss_hot
(the RF balun's bias feed cascode), 52.4 mV at ss_cold (the bleed sinks of the bias bank),
60.1 mV at ff_cold and 57.4 mV at ff_hot (the LNA's M2 replica). The row stack_headroom is met
at every corner.

Later
-----

The crossings then found the LO balun's driven device at 34 mV at ff, 1.08 V, 85 C, since this
level followed vdd more than the threshold. The level diode became a narrow device with its drop
at 0.55 of the feed (review case F13); the five corners above were run again with it, and the
row holds at each.
