nemix chain with the reader's own carrier, RF 2.46 GHz at -50 dBm, carrier 2.45 GHz at -30 dBm, LO 2.45 GHz at 0 dBm
.include netlist.sp

.param vdd=1.2
.param rf_dbm=-50 lo_dbm=0
.include chain_sources.sp

* CARRIER
* The reader receives while it transmits, so its carrier reaches rf_in at f_LO, at any phase to
* the LO. It is an emf in series with the RF source, behind the same 50 ohm, in its Norton form: a
* current of emf/50 into rf_in, which leaves v(rf_emf) the RF emf alone. Each run below sets
* carrier_on and carrier_deg, the carrier's sine phase against the LO source's.
.param carrier_dbm=-30 carrier_on=0 carrier_deg=0
icarrier 0 rf_in dc 0 sin(0 {carrier_on*emf(carrier_dbm)/50} 2.45e9 0 0 {carrier_deg})

* The window is the last 100 ns, one whole IF period and whole periods of the RF and the carrier.
* The carrier, on from the start, lifts the LNA gate behind its 4 pF input MIM by 7.5 mV and the
* supply current by 0.3 mA, and ib_lna settles over about 400 ns. With the chain's 20 ns settle the
* quadrature gain reads 2.0 to 2.5 dB low at the five corners, a desense of 2.5 to 3.2 dB instead
* of 0.3 to 0.7 dB. At ss_hot it reads 13.75 dB after 20 ns, 15.92 after 100 ns and 15.81 after
* 200 ns, against 15.79 after 520 ns (development runs), so the carrier runs settle 200 ns. The run
* without the carrier settles 20 ns, as the chain bench does.
.save v(rf_emf) v(if_p) v(if_n) v(xdut.xcore.mix_lo_p) v(xdut.xcore.mix_lo_n)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* NO CARRIER
tran 10p 120n 0 10p
wrdata carrier_none.txt v(rf_emf) v(if_p) v(if_n) v(xdut.xcore.mix_lo_p) v(xdut.xcore.mix_lo_n)

* CARRIER IN PHASE WITH THE LO SOURCE
alterparam carrier_on=1
reset
tran 10p 300n 0 10p
wrdata carrier_in_phase.txt v(rf_emf) v(if_p) v(if_n) v(xdut.xcore.mix_lo_p) v(xdut.xcore.mix_lo_n)

* CARRIER IN QUADRATURE
alterparam carrier_deg=90
reset
tran 10p 300n 0 10p
wrdata carrier_quadrature.txt v(rf_emf) v(if_p) v(if_n) v(xdut.xcore.mix_lo_p) v(xdut.xcore.mix_lo_n)
.endc
.end
