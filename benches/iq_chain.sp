nemix I/Q chain, RF 2.46 GHz at -50 dBm, LO port at 4.9 GHz and 0 dBm
.include netlist_iq.sp

.param vdd=1.2
.param rf_dbm=-50 lo_dbm=0
.func emf(dbm) {2*sqrt(2*50*1e-3*pow(10, dbm/10))}

* SOURCES
vvdd vdd 0 {vdd}
iiref vdd iref dc 100u
vrf rf_emf 0 dc 0 sin(0 {emf(rf_dbm)} 2.46e9)
rrf rf_emf rf_in 50
vlo lo_emf 0 dc 0 sin(0 {emf(lo_dbm)} 4.9e9)
rlo lo_emf lo2_in 50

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

* START
* The divider's balanced state holds in a noiseless transient; a 100 ps pulse into the master's
* outputs starts it, as in the divider bench.
ikick xdut.xdiv.mi_p xdut.xdiv.mi_n pulse(0 50u 0.1n 20p 20p 100p)

* The window is the last 100 ns, one whole IF period, after 20 ns of settling as in the chain
* bench. The 5 ps step resolves the divider's edges at 4.9 GHz.
.tran 5p 120n 0 5p
.save v(rf_emf) v(if_i_p) v(if_i_n) v(if_q_p) v(if_q_n) i(vvdd) v(vdd)
.save v(xdut.xcore.mix_i_lo_p) v(xdut.xcore.mix_i_lo_n) v(xdut.xcore.mix_q_lo_p) v(xdut.xcore.mix_q_lo_n)
.save v(xdut.xcore.mix_i_rf_p) v(xdut.xcore.mix_i_rf_n) v(xdut.xcore.mix_q_rf_p) v(xdut.xcore.mix_q_rf_n)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata iq_chain.txt v(rf_emf) v(if_i_p) v(if_i_n) v(if_q_p) v(if_q_n) i(vvdd) v(vdd) v(xdut.xcore.mix_i_lo_p) v(xdut.xcore.mix_i_lo_n) v(xdut.xcore.mix_q_lo_p) v(xdut.xcore.mix_q_lo_n) v(xdut.xcore.mix_i_rf_p) v(xdut.xcore.mix_i_rf_n) v(xdut.xcore.mix_q_rf_p) v(xdut.xcore.mix_q_rf_n)
.endc
.end
