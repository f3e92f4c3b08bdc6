nemix core alone, RF pair drain node pole with the LO still
.include netlist.sp

.param vdd=1.2

vvdd vdd 0 {vdd}

* RF SOURCE
vrf rf_emf 0 dc 0 ac 1
rrf rf_emf rf 50

* BIAS CURRENTS
iib_rfb vdd ib_rfb dc 100u
iib_mix vdd ib_mix dc 400u
iib_bleed ib_bleed 0 dc 400u
iib_gate vdd ib_gate dc 100u

* LO PORTS
vlo lo_mid 0 {vdd - 0.18}
rlop lo_p lo_mid 120
rlon lo_n lo_mid 120

xdut vdd 0 rf lo_p lo_n if_p if_n ib_rfb ib_mix ib_bleed ib_gate vdd vdd nemix_core

.include if_load.sp

* The drain voltage over the pair's gate voltage falls 3 dB at the node's pole, where the
* switches' conductance meets the node's capacitance. Net names are the extracted core's.
.control
set num_threads=1
ac dec 40 1e8 1e11
let ratio = db(v(xdut.xmixer_drain_p)/v(xdut.mix_rf_p))
let low = ratio[0] - 3
meas ac pole when ratio=low
let pole_ghz = pole/1e9
meas ac loss_at_lo find ratio at=2.45e9
let loss_db = ratio[0] - loss_at_lo
echo "drain_pole_ghz = $&pole_ghz"
echo "drain_loss_at_lo_db = $&loss_db"
.endc
.end
