Stack headroom, attempt 1: mixer tail at L = 0.13 um
=====================================================

The mixer's tail, its diode and the tail copy xmtr all at L = 0.13 um, the diode twelve fingers
at 400 uA, the RF gate level from the narrow 1.2 um copy of a pair finger. Run with
``signoff sim signoff/nemix.toml chain --corner CORNER`` at the five corners and
``signoff sim signoff/nemix.toml offset --corner tt --samples 20`` on 2026-12-24, schematic core.

- The copy xmtr kept its margin at tt, ss and ff_cold, and sat 29 mV into triode at ff_hot.
- The tail current spread by 0.12 mA sigma over the 20 samples and the bleed ratio by 0.030,
  twice the spread at L = 0.25 um, so this tail was not kept.
- The PMOS side of the bias bank then still had its reference cascode 23 mV into triode at
  ff_hot and the LNA bias output 14 mV on its cascode at ss_hot.
