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
* A symmetric latch loop under a symmetric clock keeps its balanced operating point in a noiseless
* transient, so a 100 ps pulse of 50 uA into the master's outputs starts it. An initial condition
* on those outputs would charge the quads' coupling MIMs through the buffers, and the quadrature
* error would still move by a degree at the window. The start-up runs show the loop starting by
* itself as its bank lines or the supply rise.
ikick xdiv.mi_p xdiv.mi_n pulse(0 50u 0.1n 20p 20p 100p)

* Each step runs 20 ns and the last 10 f_LO periods are read. From 7 ns on, the error moved by
* 0.1 degrees or less up to 40 ns at ss_cold, ss_hot and ff_cold (development runs).
.tran 5p 20n 0 5p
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
