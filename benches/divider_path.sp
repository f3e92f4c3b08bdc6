.include ../cells/lo_balun.sp
.include ../cells/divider.sp

* LO BALUN AND DIVIDER
xpad_lo lo2_in 0 cparasitic c=80f $ estimated pad and ESD load, as in the I/Q top
xlob vdd 0 lo2_in clk_p clk_n ib_lob vdd lo_balun
xwire_clkp clk_p 0 cparasitic c=20f $ estimated wire, LO balun to divider
xwire_clkn clk_n 0 cparasitic c=20f
xdiv vdd 0 clk_p clk_n lo_i_p lo_i_n lo_q_p lo_q_n ib_lev ib_tail vdd divider

* THE QUADS' GATE NETWORKS
* Each quad as in the I/Q core: coupling MIMs, the mixer's LO gate divider from vdd to the RF gate
* level, whose diode takes the bank's 100 uA, and the four switches. The sinks stand in for the RF
* pair, each side's switches carrying the pair's 1 mA less the bled 0.55 mA.
.subckt quad_gates vdd vss lo_p lo_n
xwire_p lo_p vss cparasitic c=30f $ estimated wire, divider to the mixer
xwire_n lo_n vss cparasitic c=30f
xclp lo_p gate_p cap_cmim w=25u l=25u
xcln lo_n gate_n cap_cmim w=25u l=25u
iib_gate vdd ib_gate dc 100u
xmgate ib_gate ib_gate vss vss sg13_lv_nmos w=1.15u l=0.13u ng=1
xrlt vdd lo_bias vss rhigh w=0.5u l=9.72u
xrlb lo_bias ib_gate vss rhigh w=0.5u l=20.68u
xrlop lo_bias gate_p vss rhigh w=0.5u l=7u
xrlon lo_bias gate_n vss rhigh w=0.5u l=7u
xs1 if_p gate_p drain_p vss sg13_lv_nmos w=64u l=0.13u ng=16
xs2 if_n gate_n drain_p vss sg13_lv_nmos w=64u l=0.13u ng=16
xs3 if_n gate_p drain_n vss sg13_lv_nmos w=64u l=0.13u ng=16
xs4 if_p gate_n drain_n vss sg13_lv_nmos w=64u l=0.13u ng=16
idrain_p drain_p vss dc 450u
idrain_n drain_n vss dc 450u
xrlp vdd if_p vss rppd w=2u l=3.54u
xrln vdd if_n vss rppd w=2u l=3.54u
rloadp if_p vss 10k
cloadp if_p vss 0.5p
rloadn if_n vss 10k
cloadn if_n vss 0.5p
.ends quad_gates
xquad_i vdd 0 lo_i_p lo_i_n quad_gates
xquad_q vdd 0 lo_q_p lo_q_n quad_gates
