nemix RF balun outputs, driven by the LNA
.include netlist.sp

.param vdd=1.2

vvdd vdd 0 {vdd}
iiref vdd iref dc 100u

vrf rf_emf 0 dc 0 ac 1
rrf rf_emf rf_in 50
rlo lo_in 0 50

xdut vdd 0 iref rf_in lo_in if_p if_n vdd nemix

.include if_load.sp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 3 2.4e9 2.5e9
let balun_p = v(xdut.xcore.balun_p)
let balun_n = v(xdut.xcore.balun_n)
wrdata balun_ac.txt balun_p balun_n
.endc
.end
