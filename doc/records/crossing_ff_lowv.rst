Crossing at ff, 1.08 V, 85 C
============================

At ff, 1.08 V, 85 C with bcs resistors and wcs MIM the mixer's switches kept 46.4 mV of VDS - VDSAT
on the LO crest, under the 50 mV of the row stack_headroom. The locked corners all held. Each run
below is ``signoff sim tools/crossings.toml headroom --corner ff_lowv_hot`` for the crossing and
``signoff sim signoff/nemix.toml headroom --corner CORNER`` for the locked corners, on the
extracted core with the LNA, LO balun and bias bank as schematics.

Cause
-----

The LO gate level of the switches divides the span from the RF gate level to vdd. The switches
lose margin when the level sits high against their own VGS (ff, hot), and the RF pair loses it
when the level sits low (ss, hot). Both binding cases run at 1.08 V and 85 C and differ only in
the process, so the supply term of the divider does not separate them. What does is how far the
level moves with the threshold, and the RF gate level brings that in at 1 - alpha of the span.

The limiting switches at the crossing are those driven by lo_n, at 46.5 mV, while those driven by
lo_p keep 62 mV. A development transient of the chain at the crossing (``signoff sim
signoff/dev.toml``, not kept) puts the crest of lo_n at the switch gates 135 mV over its mean and
that of lo_p 116 mV over. The LO balun is driven at one gate, and the current that charges its
tail's capacitance comes out of the driven side's share, so the driven output swings 1.1 to
1.4 dB more at every corner.

Attempts
--------

.. list-table::
   :header-rows: 1

   * - change
     - switches at the crossing (mV)
     - RF pair at ss_hot (mV)
   * - 1: LO divider at 0.845 of the span (the design before this record)
     - 46.5
     - 61.6
   * - 2: a 0.6 pF MIM from the LO balun's driven gate to its tail, so the input charges the tail
     - 56.6
     - 38.4
   * - 3: LO divider at 0.83
     - 51.3
     - 58.8
   * - 4: LO divider at 0.815
     - 56.2
     - 55.9

Attempt 2 brings the two LO crests within 3 mV of each other, but the MIM also puts the input on
the tail and so on the balun's output common mode. That moves the LO crossing level down, and the
RF pair drain node, which follows the higher of the two switch gates, drops 25 mV further at
ss_hot. From 0.845 to 0.815 the divider gave the switches 9.7 mV for 5.7 mV of the pair's, while
the MIM gave them 10.1 mV for 23.2 mV, so the MIM was taken out again.

   * - 5: LO divider at 0.83, and b from 0.53 to 0.55 (bleed source fingers 3 % wider)
     - 56.4
     - 62.3

Result
------

Attempt 4 met the crossing but moved the bleed ratio's lower bound. Headroom runs on the schematic
core at ss_hot with ten and eleven bleed fingers put the RF pair at 50 mV near b = 0.50, while the
20-sample mismatch run of the design before this record reached down to 0.50 at ff_hot. Attempt 5
takes the divider back to 0.83 and raises b to 0.55, so less current runs through the switches
and loads, which gives both the switches and the RF pair room.

With attempt 5 the least margin of the mixer at the crossing is 54.5 mV (the tail; the switches
keep 56.4 mV). At the locked corners the row's figure is 62.7 mV at tt, 53.7 mV at ss_hot,
52.4 mV at ss_cold, 60.1 mV at ff_cold and 57.4 mV at ff_hot, each set by a device outside the
mixer, and the RF pair keeps 62.3 mV at ss_hot and 69.7 mV at ss_cold. The datasheet's section
Bleed ratio gives the bounds again for this design.

The 1.1 to 1.4 dB difference between the two LO outputs stays, and the margins above are read
with it.
