.subckt nemix vdd vss iref rf_in lo_in if_p if_n en

* BIAS
* The I/Q mode's sourced lines end on vdd_sw, where their copies carry no current, and follow it
* to vss with en low. Left open they floated, and the operating point of 2 of 20 mismatch samples
* at ss_cold needed ngspice's transient fallback. The sunk bleed line stays open.
xbias vdd vss iref ib_lna ib_rfb ib_lob ib_mix ib_bleed ib_gate en vdd_sw vdd_if
+ vdd_sw idle_bleed_q vdd_sw vdd_sw vdd_sw bias

* RF PATH
xlna vdd vss rf_in rf_lna ib_lna lna
xcore vdd vss rf_lna lo_p lo_n if_p if_n ib_rfb ib_mix ib_bleed ib_gate vdd_sw vdd_if nemix_core

* LO PATH
xlob vdd vss lo_in lo_p lo_n ib_lob vdd_sw lo_balun
xpad_lo lo_in vss cparasitic c=80f $ estimated pad and ESD load

* ESTIMATED WIRE LOADS
xwire_rf rf_lna vss cparasitic c=20f      $ LNA to core, about 100 um
xwire_lop lo_p vss cparasitic c=20f       $ LO balun to core
xwire_lon lo_n vss cparasitic c=20f
xwire_lna ib_lna vss cparasitic c=10f     $ bias lines
xwire_rfb ib_rfb vss cparasitic c=10f
xwire_lob ib_lob vss cparasitic c=10f
xwire_mix ib_mix vss cparasitic c=10f
xwire_bleed ib_bleed vss cparasitic c=10f
xwire_gate ib_gate vss cparasitic c=10f
xwire_sw vdd_sw vss cparasitic c=20f    $ switched rails, bias bank to the blocks
xwire_if vdd_if vss cparasitic c=20f
.ends nemix
