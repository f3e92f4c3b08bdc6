nemix I/Q LO path: LO balun and divider into the two quads' gate networks, lo2_in stepped
.include ../cells/lo_balun.sp
.include ../cells/divider.sp

.param vdd=1.2
.param lo_dbm=0 lo2_hz=4.9e9
.func emf(dbm) {2*sqrt(2*50*1e-3*pow(10, dbm/10))}

vvdd vdd 0 {vdd}

* LO SOURCE AT 2 f_LO
vlo lo_emf 0 dc 0 sin(0 {emf(lo_dbm)} {lo2_hz})
rlo lo_emf lo2_in 50
xpad_lo lo2_in 0 cparasitic c=80f $ estimated pad and ESD load, as in the I/Q top

* BANK LINES
* The bank's copies stand in as ideal 100 uA sources; the I/Q chain runs the bank itself.
iib_lob vdd ib_lob dc 100u
iib_lev vdd ib_lev dc 100u
iib_tail vdd ib_tail dc 100u

* LO BALUN AND DIVIDER
xlob vdd 0 lo2_in clk_p clk_n ib_lob vdd lo_balun
xwire_clkp clk_p 0 cparasitic c=20f $ estimated wire, LO balun to divider
xwire_clkn clk_n 0 cparasitic c=20f
xdiv vdd 0 clk_p clk_n lo_i_p lo_i_n lo_q_p lo_q_n ib_lev ib_tail divider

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

* START
* A symmetric latch loop under a symmetric clock has a balanced state that a noiseless transient
* never leaves. Each run starts from the master's outputs 0.1 V apart; the start-up record shows
* the loop leaving that state by itself in mismatch samples.
.ic v(xdiv.mi_p)=1.1 v(xdiv.mi_n)=1.0

* Each step runs 14 ns; the last 4 ns are read. The divider locks within 2 ns, and the gate
* feeds hold their level from the operating point.
.tran 5p 14n 0 5p
.save v(xquad_i.gate_p) v(xquad_i.gate_n) v(xquad_q.gate_p) v(xquad_q.gate_n)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* The nominal step first, then the range: -6, 0 and +6 dBm at 4.8 and 5.0 GHz.
alterparam lo_dbm=0
alterparam lo2_hz=4.9e9
reset
run
wrdata divider_0dbm_4.9ghz.txt v(xquad_i.gate_p) v(xquad_i.gate_n) v(xquad_q.gate_p) v(xquad_q.gate_n)
destroy all

alterparam lo_dbm=-6
alterparam lo2_hz=4.8e9
reset
run
wrdata divider_-6dbm_4.8ghz.txt v(xquad_i.gate_p) v(xquad_i.gate_n) v(xquad_q.gate_p) v(xquad_q.gate_n)
destroy all

alterparam lo_dbm=0
alterparam lo2_hz=4.8e9
reset
run
wrdata divider_0dbm_4.8ghz.txt v(xquad_i.gate_p) v(xquad_i.gate_n) v(xquad_q.gate_p) v(xquad_q.gate_n)
destroy all

alterparam lo_dbm=6
alterparam lo2_hz=4.8e9
reset
run
wrdata divider_6dbm_4.8ghz.txt v(xquad_i.gate_p) v(xquad_i.gate_n) v(xquad_q.gate_p) v(xquad_q.gate_n)
destroy all

alterparam lo_dbm=-6
alterparam lo2_hz=5.0e9
reset
run
wrdata divider_-6dbm_5.0ghz.txt v(xquad_i.gate_p) v(xquad_i.gate_n) v(xquad_q.gate_p) v(xquad_q.gate_n)
destroy all

alterparam lo_dbm=0
alterparam lo2_hz=5.0e9
reset
run
wrdata divider_0dbm_5.0ghz.txt v(xquad_i.gate_p) v(xquad_i.gate_n) v(xquad_q.gate_p) v(xquad_q.gate_n)
destroy all

alterparam lo_dbm=6
alterparam lo2_hz=5.0e9
reset
run
wrdata divider_6dbm_5.0ghz.txt v(xquad_i.gate_p) v(xquad_i.gate_n) v(xquad_q.gate_p) v(xquad_q.gate_n)
.endc
.end
