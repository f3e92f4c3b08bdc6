nemix start-up from a supply ramp, no RF or LO
.include netlist.sp

.param vdd=1.2

* The supply ramps up in 100 ns with the bench reference already connected.
vvdd vdd 0 pwl(0 0 100n {vdd})
iiref vdd iref dc 100u
rrf rf_in 0 50
rlo lo_in 0 50

xdut vdd 0 iref rf_in lo_in if_p if_n nemix

.include if_load.sp

.tran 1n 3u 0 2n uic
.save @n.xdut.xlna.xm1.nsg13_lv_nmos[ids] v(if_p) v(if_n) i(vvdd)

.control
set num_threads=1
run
let lna_ma = @n.xdut.xlna.xm1.nsg13_lv_nmos[ids]*1e3
let supply_ma = -i(vvdd)*1e3
meas tran lna_started_ma avg lna_ma from=2.9u to=3u
meas tran supply_started_ma avg supply_ma from=2.9u to=3u
.endc
.end
