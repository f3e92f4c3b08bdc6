nemix IF offset, LO running, RF port terminated
.include netlist.sp

.param vdd=1.2
.param lo_dbm=0
.func emf(dbm) {2*sqrt(2*50*1e-3*pow(10, dbm/10))}

vvdd vdd 0 {vdd}
iiref vdd iref dc 100u

rrf rf_in 0 50
vlo lo_emf 0 dc 0 sin(0 {emf(lo_dbm)} 2.45e9)
rlo lo_emf lo_in 50

xdut vdd 0 iref rf_in lo_in if_p if_n vdd nemix

.include if_load.sp

* The mean is taken over the last 20 LO periods.
.tran 10p 20n 0 10p
.save v(if_p) v(if_n)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

run
wrdata offset.txt v(if_p) v(if_n)
.endc
.end
