nemix chain, RF 2.46 GHz at -50 dBm, LO 2.45 GHz at 0 dBm
.include netlist.sp

.param vdd=1.2
.param rf_dbm=-50 lo_dbm=0
.include chain_sources.sp

* The window is the last 100 ns, one whole IF period. The 20 ns before it settle the LO
* coupling and the IF poles.
.tran 10p 120n 0 10p
.save v(rf_emf) v(if_p) v(if_n) i(vvdd) v(vdd)
.save v(xdut.xcore.mix_rf_p) v(xdut.xcore.mix_rf_n) v(xdut.xcore.mix_lo_p) v(xdut.xcore.mix_lo_n)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* OPERATING POINT
op
let lna_ma = @n.xdut.xlna.xm1.nsg13_lv_nmos[ids]*1e3
echo "lna_current_ma = $&lna_ma"

* TRANSIENT
run
wrdata chain.txt v(rf_emf) v(if_p) v(if_n) i(vvdd) v(vdd) v(xdut.xcore.mix_rf_p) v(xdut.xcore.mix_rf_n) v(xdut.xcore.mix_lo_p) v(xdut.xcore.mix_lo_n)
.endc
.end
