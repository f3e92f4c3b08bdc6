nemix_iq with en low, LO and RF at rest
.include netlist_iq.sp

.param vdd=1.2

* SOURCES
vvdd vdd 0 {vdd}
ven en 0 0
rrf rf_in 0 50
rlo lo2_in 0 50

* REFERENCE GENERATOR
* As in the power-down bench: a PMOS mirror on a supply of its own, its input following en, so the
* vdd pin carries the IP's current alone.
vreference_supply reference_supply 0 {vdd}
greference reference_gate 0 en 0 {100u/vdd}
xreference_diode reference_gate reference_gate reference_supply reference_supply sg13_lv_pmos w=2000u l=1u ng=200
xreference_output iref reference_gate reference_supply reference_supply sg13_lv_pmos w=2000u l=1u ng=200

xdut vdd 0 iref rf_in lo2_in if_i_p if_i_n if_q_p if_q_n en nemix_iq

* IF LOADS
rload_ip if_i_p 0 10k
rload_in if_i_n 0 10k
rload_qp if_q_p 0 10k
rload_qn if_q_n 0 10k

* The off state is read from a transient, since an operating point can settle a floating node
* anywhere. The bank's 29 pF capacitors are discharged by the pulls within 0.2 us.
.tran 2n 1u 0 5n
.save i(vvdd)

.control
set num_threads=1
run
meas tran off_supply avg i(vvdd) from=0.5u to=1u
let off_current_ua = -off_supply*1e6
echo "off_current_ua = $&off_current_ua"
.endc
.end
