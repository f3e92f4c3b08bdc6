nemix core alone, RF balun output ratio at 2.45 GHz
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
* The LO balun's loads are about 120 ohm to a level near 1 V; the LO itself is quiet here.
vlo lo_mid 0 {vdd - 0.18}
rlop lo_p lo_mid 120
rlon lo_n lo_mid 120

xdut vdd 0 rf lo_p lo_n if_p if_n ib_rfb ib_mix ib_bleed ib_gate vdd vdd nemix_core

.include if_load.sp

.control
set num_threads=1
ac lin 1 2.45e9 2.45e9
let imbalance = abs(db(v(xdut.balun_p)) - db(v(xdut.balun_n)))
echo "gain_imbalance_db = $&imbalance"
.endc
.end
