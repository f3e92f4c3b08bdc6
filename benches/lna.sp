nemix LNA match and noise, loaded by the core
.include netlist.sp

.param vdd=1.2

* SUPPLY AND REFERENCE
vvdd vdd 0 {vdd}
iiref vdd iref dc 100u

* SOURCES
* The source resistor is noiseless, and the measurement adds its noise at 290 K whatever the
* corner's temperature.
vrf rf_emf 0 dc 0 ac 1
rrf rf_emf rf_in 50 noisy=0
rlo lo_in 0 50                            $ LO port terminated, no drive

xdut vdd 0 iref rf_in lo_in if_p if_n vdd nemix

.include if_load.sp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 21 2.4e9 2.5e9
wrdata lna_ac.txt v(rf_in)
noise v(xdut.rf_lna) vrf lin 21 2.4e9 2.5e9
setplot noise1
wrdata lna_noise.txt inoise_spectrum
.endc
.end
