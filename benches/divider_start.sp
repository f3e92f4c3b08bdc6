nemix I/Q LO path starting by itself: bank lines rising, supply rising, lo2_in absent
.include divider_path.sp

.param vdd=1.2
.param supply_start={vdd} supply_rise=1n line_delay=10n line_rise=50n lo_level=1
.func emf(dbm) {2*sqrt(2*50*1e-3*pow(10, dbm/10))}

vvdd vdd 0 pwl(0 {supply_start} {supply_rise} {vdd})
vlo lo_emf 0 dc 0 sin(0 {lo_level*emf(0)} 4.9e9)
rlo lo_emf lo2_in 50

* BANK LINES
* Each line rises as the bank wakes behind en, or with the supply.
iib_lob vdd ib_lob pwl(0 0 {line_delay} 0 {line_delay+line_rise} 100u)
iib_lev vdd ib_lev pwl(0 0 {line_delay} 0 {line_delay+line_rise} 100u)
iib_tail vdd ib_tail pwl(0 0 {line_delay} 0 {line_delay+line_rise} 100u)

* No start from .ic here: in a mismatch sample the loop must leave its balanced state by itself.
.tran 5p 150n 0 5p
.save v(xquad_i.gate_p) v(xquad_i.gate_n) v(xquad_q.gate_p) v(xquad_q.gate_n)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Lines rising 10 to 60 ns, lo2_in at 0 dBm and 4.9 GHz
run
wrdata divider_start_lines.txt v(xquad_i.gate_p) v(xquad_i.gate_n) v(xquad_q.gate_p) v(xquad_q.gate_n)
destroy all

* Supply and lines rising together over 100 ns
alterparam supply_start=0
alterparam supply_rise=100n
alterparam line_delay=0
alterparam line_rise=100n
reset
run
wrdata divider_start_supply.txt v(xquad_i.gate_p) v(xquad_i.gate_n) v(xquad_q.gate_p) v(xquad_q.gate_n)
destroy all

* lo2_in absent, lines on within 1 ns
alterparam supply_start={vdd}
alterparam supply_rise=1n
alterparam line_rise=1n
alterparam lo_level=0
reset
tran 5p 80n 0 5p
wrdata divider_start_free.txt v(xquad_i.gate_p) v(xquad_i.gate_n) v(xquad_q.gate_p) v(xquad_q.gate_n)
.endc
.end
