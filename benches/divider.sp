nemix I/Q LO path: LO balun and divider into the two quads' gate networks, lo2_in stepped
.include divider_path.sp

.param vdd=1.2
.param lo_dbm=0 lo2_hz=4.9e9
.func emf(dbm) {2*sqrt(2*50*1e-3*pow(10, dbm/10))}

vvdd vdd 0 {vdd}

* LO SOURCE AT 2 f_LO
vlo lo_emf 0 dc 0 sin(0 {emf(lo_dbm)} {lo2_hz})
rlo lo_emf lo2_in 50

* BANK LINES
* The bank's copies stand in as ideal 100 uA sources; the I/Q chain runs the bank itself.
iib_lob vdd ib_lob dc 100u
iib_lev vdd ib_lev dc 100u
iib_tail vdd ib_tail dc 100u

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
