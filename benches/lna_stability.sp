nemix LNA two-port stability, loaded by the core
.include netlist.sp

.param vdd=1.2

vvdd vdd 0 {vdd}
iiref vdd iref dc 100u

* PORTS
vport1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
vport2 port2 0 dc 0 ac 0 portnum 2 z0 50
cblock port2 xdut.rf_lna 100p             $ keeps the port off the LNA drain bias
rlo lo_in 0 50

xdut vdd 0 iref rf_in lo_in if_p if_n vdd nemix

.include if_load.sp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
sp dec 50 0.1e9 10e9
wrdata sp.txt s_1_1 s_2_1 s_1_2 s_2_2
.endc
.end
