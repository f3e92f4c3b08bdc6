Stack headroom, attempt 2: mixer tail at L = 0.18 um
=====================================================

The tail and its diode at L = 0.18 um, the rest as in attempt 1. Run with
``signoff sim signoff/nemix.toml headroom --corner CORNER --schematic`` at tt, ss_hot and ff_hot
on 2026-12-24.

- The copy xmtr kept 26 mV at tt and sat 91 mV into triode at ff_hot.
- At ss_hot the LNA bias output's cascode kept 13 mV.
- The threshold at L = 0.18 um leaves the copy less room than at L = 0.13 um, and the matching
  gains little, so this tail was not kept.
