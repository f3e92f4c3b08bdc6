.subckt nemix_iq vdd vss iref rf_in lo2_in if_i_p if_i_n if_q_p if_q_n en

* BIAS
xbias vdd vss iref ib_lna ib_rfb ib_lob ib_mix ib_bleed ib_gate en vdd_sw vdd_if
+ ib_mix_q ib_bleed_q ib_gate_q ib_div_lev ib_div_tail bias

* RF PATH
xlna vdd vss rf_in rf_lna ib_lna lna
xcore vdd vss rf_lna lo_i_p lo_i_n lo_q_p lo_q_n if_i_p if_i_n if_q_p if_q_n ib_rfb ib_mix ib_bleed ib_gate
+ ib_mix_q ib_bleed_q ib_gate_q vdd_sw vdd_if nemix_iq_core

* LO PATH
* The LO balun runs at 2 f_LO here and clocks the divider.
xlob vdd vss lo2_in clk_p clk_n ib_lob vdd_sw lo_balun
xpad_lo lo2_in vss cparasitic c=80f $ estimated pad and ESD load
xdiv vdd vss clk_p clk_n lo_i_p lo_i_n lo_q_p lo_q_n ib_div_lev ib_div_tail en divider

* ESTIMATED WIRE LOADS
xwire_rf rf_lna vss cparasitic c=20f      $ LNA to core, about 100 um
xwire_clkp clk_p vss cparasitic c=20f     $ LO balun to divider
xwire_clkn clk_n vss cparasitic c=20f
xwire_loip lo_i_p vss cparasitic c=30f    $ divider to the I quad
xwire_loin lo_i_n vss cparasitic c=30f
xwire_loqp lo_q_p vss cparasitic c=30f    $ divider to the Q quad
xwire_loqn lo_q_n vss cparasitic c=30f
xwire_lna ib_lna vss cparasitic c=10f     $ bias lines
xwire_rfb ib_rfb vss cparasitic c=10f
xwire_lob ib_lob vss cparasitic c=10f
xwire_mix ib_mix vss cparasitic c=10f
xwire_bleed ib_bleed vss cparasitic c=10f
xwire_gate ib_gate vss cparasitic c=10f
xwire_mix_q ib_mix_q vss cparasitic c=10f
xwire_bleed_q ib_bleed_q vss cparasitic c=10f
xwire_gate_q ib_gate_q vss cparasitic c=10f
xwire_div_lev ib_div_lev vss cparasitic c=10f
xwire_div_tail ib_div_tail vss cparasitic c=10f
xwire_sw vdd_sw vss cparasitic c=20f    $ switched rails, bias bank to the blocks
xwire_if vdd_if vss cparasitic c=20f
.ends nemix_iq
