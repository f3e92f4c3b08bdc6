nemix start-up from a supply ramp, no RF or LO
.include netlist.sp

.param vdd=1.2

* The supply ramps up in 100 ns with the bench reference already connected.
vvdd vdd 0 pwl(0 0 100n {vdd})
iiref vdd iref dc 100u
rrf rf_in 0 50
rlo lo_in 0 50

xdut vdd 0 iref rf_in lo_in if_p if_n vdd nemix

.include if_load.sp

* MIXER TAIL
* Device probes don't reach the extracted core, whose fingers are renumbered. A copy of the tail
* device xmt (its size in cells/mixer.sp) sits on the tail's gate and drain voltages, which two
* VCVSs copy without loading them, with source and bulk at vss. Its drain current is then the
* tail's by the same model at the same bias: it matched the sum of the 60 extracted tail fingers
* to 30 pA over the window at tt and ss_cold. Only its junction areas are the schematic's. In a
* mismatch run the copy draws a sample of its own and no longer reads the tail. The nets are
* named as in the extracted core; a --schematic run (xdut.xcore.xmixer.tail) reads 0 here.
emt_gate mt_gate 0 xdut.xcore.xmixer_tail_gate 0 1
emt_drain mt_drain 0 xdut.xcore.xmixer_tail 0 1
xmt_copy mt_drain mt_gate 0 0 sg13_lv_nmos w=600u l=0.25u ng=60

.tran 1n 3u 0 2n uic
.save @n.xdut.xlna.xm1.nsg13_lv_nmos[ids] v(if_p) v(if_n) i(vvdd) i(emt_drain)

.control
set num_threads=1
run
let lna_ma = @n.xdut.xlna.xm1.nsg13_lv_nmos[ids]*1e3
let supply_ma = -i(vvdd)*1e3
let mixer_tail = -i(emt_drain)*1e3
meas tran lna_started_ma avg lna_ma from=2.9u to=3u
meas tran mixer_tail_ma avg mixer_tail from=2.9u to=3u
meas tran supply_started_ma avg supply_ma from=2.9u to=3u
.endc
.end
