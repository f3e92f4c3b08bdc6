.subckt nemix vdd vss iref rf_in lo_in if_p if_n en

* BIAS
* The I/Q mode's lines are left open here. Their copies then carry no current, and the
* operating point's search sometimes needs ngspice's transient fallback at ss_cold.
xbias vdd vss iref ib_lna ib_rfb ib_lob ib_mix ib_bleed ib_gate en vdd_sw vdd_if
+ unused_mix_q unused_bleed_q unused_gate_q unused_div_lev unused_div_tail bias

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
