nemix power-down and wake-up, LO and RF at rest
.include netlist.sp

.param vdd=1.2
.param edge=2u

* SOURCES
vvdd vdd 0 {vdd}
ven en_source 0 pwl(0 0 {edge} 0 {edge+100p} {vdd})
ren en_source en 50
rrf rf_in 0 50
rlo lo_in 0 50

* REFERENCE GENERATOR
* A PMOS mirror on a supply of its own at the level of vdd, so the vdd pin carries the IP's current
* alone. Its input follows en, as a generator powered down with the receiver would, and its
* output has the compliance of a real source. It gives 96 to 103 uA over the corners, the least
* at ss_cold, where iref is 0.16 V under the supply.
vreference_supply reference_supply 0 {vdd}
greference reference_gate 0 en 0 {100u/vdd}
xreference_diode reference_gate reference_gate reference_supply reference_supply sg13_lv_pmos w=2000u l=1u ng=200
xreference_output reference_out reference_gate reference_supply reference_supply sg13_lv_pmos w=2000u l=1u ng=200
vreference_meter reference_out iref 0

xdut vdd 0 iref rf_in lo_in if_p if_n en nemix

.include if_load.sp

* MIXER TAIL
* A copy of the tail device on VCVS copies of its gate and drain voltages, as in the start-up
* bench: the extracted core's fingers are renumbered, so no device probe reaches them.
emt_gate mt_gate 0 xdut.xcore.xmixer_tail_gate 0 1
emt_drain mt_drain 0 xdut.xcore.xmixer_tail 0 1
xmt_copy mt_drain mt_gate 0 0 sg13_lv_nmos w=600u l=0.25u ng=60

.tran 1n 12u 0 2n
.save v(vdd) i(vvdd) i(vreference_meter) v(iref) v(if_p) v(if_n) i(emt_drain) v(xdut.lo_p) v(xdut.lo_n)
.save v(xdut.xcore.balun_p) v(xdut.xcore.balun_n) v(xdut.vdd_sw) v(xdut.vdd_if)
.save @n.xdut.xlna.xm1.nsg13_lv_nmos[ids] @n.xdut.xbias.xmref_mirror.nsg13_lv_nmos[ids]
.save @n.xdut.xbias.xmpref_mirror.nsg13_lv_pmos[ids]
.save v(iref) v(xdut.xbias.nmirror_gate) v(xdut.xbias.ncascode_gate) v(xdut.xbias.pmirror_gate)
.save v(xdut.xbias.pcascode_gate) v(xdut.ib_lna) v(xdut.ib_rfb) v(xdut.ib_lob) v(xdut.ib_mix)
.save v(xdut.ib_gate) v(xdut.ib_bleed) v(xdut.xlna.bias) v(xdut.xlna.gate) v(xdut.xlob.glevel)
.save v(xdut.xlob.gatep) v(xdut.xlob.gaten) v(xdut.xcore.xmixer_tail_gate) v(xdut.xcore.xmixer_lo_bias)
.save v(xdut.xcore.mix_lo_p) v(xdut.xcore.mix_lo_n) v(xdut.xcore.mix_rf_p) v(xdut.xcore.mix_rf_n)
.save v(xdut.xcore.xbalun_gate_in) v(xdut.xcore.xbalun_gate_ref)
.save v(xdut.unused_mix_q) v(xdut.unused_bleed_q) v(xdut.unused_gate_q) v(xdut.unused_div_lev) v(xdut.unused_div_tail)

.control
set num_threads=1
run

* BLOCK CURRENTS
let block_lna = @n.xdut.xlna.xm1.nsg13_lv_nmos[ids]
let block_reference_nmos = @n.xdut.xbias.xmref_mirror.nsg13_lv_nmos[ids]
let block_reference_pmos = @n.xdut.xbias.xmpref_mirror.nsg13_lv_pmos[ids]
let block_mixer_tail = -i(emt_drain)
let block_rf_balun_loads = 2*v(vdd) - v(xdut.xcore.balun_p) - v(xdut.xcore.balun_n)
let block_lo_balun_loads = 2*v(vdd) - v(xdut.lo_p) - v(xdut.lo_n)

* POWER SWITCHES AND REFERENCE PIN
let rail_vdd_sw = v(vdd) - v(xdut.vdd_sw)
let rail_vdd_if = v(vdd) - v(xdut.vdd_if)
let reference_headroom = v(vdd) - v(iref)

* GATES FROM THEIR OFF RAIL
let gate_iref = v(iref)
let gate_nmirror = v(xdut.xbias.nmirror_gate)
let gate_ncascode = v(xdut.xbias.ncascode_gate)
let gate_pmirror = v(vdd) - v(xdut.xbias.pmirror_gate)
let gate_pcascode = v(vdd) - v(xdut.xbias.pcascode_gate)
let gate_ib_lna = v(xdut.ib_lna)
let gate_ib_rfb = v(xdut.ib_rfb)
let gate_ib_lob = v(xdut.ib_lob)
let gate_ib_mix = v(xdut.ib_mix)
let gate_ib_gate = v(xdut.ib_gate)
let gate_ib_bleed = v(vdd) - v(xdut.ib_bleed)
let gate_vdd_sw = v(xdut.vdd_sw)
let gate_vdd_if = v(xdut.vdd_if)
let gate_lna_bias = v(xdut.xlna.bias)
let gate_lna_m1 = v(xdut.xlna.gate)
let gate_lo_level = v(xdut.xlob.glevel)
let gate_lo_driven = v(xdut.xlob.gatep)
let gate_lo_reference = v(xdut.xlob.gaten)
let gate_mixer_tail = v(xdut.xcore.xmixer_tail_gate)
let gate_mixer_lo_bias = v(xdut.xcore.xmixer_lo_bias)
let gate_switch_p = v(xdut.xcore.mix_lo_p)
let gate_switch_n = v(xdut.xcore.mix_lo_n)
let gate_mixer_rf_p = v(xdut.xcore.mix_rf_p)
let gate_mixer_rf_n = v(xdut.xcore.mix_rf_n)
let gate_rf_balun_in = v(xdut.xcore.xbalun_gate_in)
let gate_rf_balun_reference = v(xdut.xcore.xbalun_gate_ref)

* I/Q mode lines, open in this top
let gate_ib_mix_q = v(xdut.unused_mix_q)
let gate_ib_bleed_q = v(vdd) - v(xdut.unused_bleed_q)
let gate_ib_gate_q = v(xdut.unused_gate_q)
let gate_ib_div_lev = v(xdut.unused_div_lev)
let gate_ib_div_tail = v(xdut.unused_div_tail)

set wr_singlescale
set wr_vecnames
wrdata power_down.txt i(vvdd) i(vreference_meter) v(if_p) v(if_n) block_lna block_reference_nmos block_reference_pmos block_mixer_tail block_rf_balun_loads block_lo_balun_loads rail_vdd_sw rail_vdd_if reference_headroom gate_iref gate_nmirror gate_ncascode gate_pmirror gate_pcascode gate_ib_lna gate_ib_rfb gate_ib_lob gate_ib_mix gate_ib_gate gate_ib_bleed gate_vdd_sw gate_vdd_if gate_lna_bias gate_lna_m1 gate_lo_level gate_lo_driven gate_lo_reference gate_mixer_tail gate_mixer_lo_bias gate_switch_p gate_switch_n gate_mixer_rf_p gate_mixer_rf_n gate_rf_balun_in gate_rf_balun_reference gate_ib_mix_q gate_ib_bleed_q gate_ib_gate_q gate_ib_div_lev gate_ib_div_tail
.endc
.end
