nemix LNA match and noise, loaded by the I/Q core
.include netlist_iq.sp

.param vdd=1.2

* SUPPLY AND REFERENCE
vvdd vdd 0 {vdd}
iiref vdd iref dc 100u

* SOURCES
* The source resistor is noiseless, and the measurement adds its noise at 290 K whatever the
* corner's temperature.
vrf rf_emf 0 dc 0 ac 1
rrf rf_emf rf_in 50 noisy=0
rlo lo2_in 0 50                           $ LO port terminated, no drive

xdut vdd 0 iref rf_in lo2_in if_i_p if_i_n if_q_p if_q_n vdd nemix_iq

* IF LOADS
rload_ip if_i_p 0 10k
cload_ip if_i_p 0 0.5p
rload_in if_i_n 0 10k
cload_in if_i_n 0 0.5p
rload_qp if_q_p 0 10k
cload_qp if_q_p 0 0.5p
rload_qn if_q_n 0 10k
cload_qn if_q_n 0 0.5p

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
