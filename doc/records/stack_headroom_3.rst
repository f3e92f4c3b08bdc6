Stack headroom, attempt 3: tail at L = 0.25 um, PMOS reference and cascode level reworked
==========================================================================================

The tail and its diode at L = 0.25 um (the spread of the bleed ratio falls to 0.011). The PMOS
reference of the bias bank gets a separately fed level shift, and its cascode level comes from a
narrow diode of 24, 28, 32 or 48 um. Run with ``signoff sim signoff/nemix.toml headroom --corner
CORNER`` (and ``--schematic`` for the diode sweep) at the five corners on 2026-12-24.

- Every PMOS mirror and the PMOS reference cascode keep 48 mV or more at 28 um.
- The copy xmtr sits 4 mV into triode at tt, 7 mV at ss_hot and 114 mV at ff_hot. The tail's
  VGS less its VDS leaves the copy the tail's threshold, which is less than the copy's VDSAT when
  hot.
- The LNA bias output shares about 0.30 V at ss_hot between its mirror and cascode, against two
  VSDSATs of 0.12 to 0.13 V and their margins. The level diode only moves the shortfall between
  them: the cascode at -44, -28 and -16 mV for 24, 28 and 32 um, the mirror at 12 mV for 48 um.
- A level shift of 44 um in the LNA replica lowered its node by 40 mV and left the M2 replica
  17 mV at ff_hot.
