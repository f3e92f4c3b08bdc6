nemix mixer tail mirror loop gain, opened at the mirror gate
.include netlist.sp

.param vdd=1.2
.param inject_ib_tail=1 inject_tail_gate=0

* SUPPLY AND REFERENCE
vvdd vdd 0 {vdd}
iiref vdd iref dc 100u
rrf rf_in 0 50
rlo lo_in 0 50

xdut vdd 0 iref rf_in lo_in if_p if_n vdd nemix

.include if_load.sp

* INJECTION
* The loop runs from the copy's drain ib_tail through the 11 kohm and the 0.6 pF to the mirror
* gate tail_gate, then through the mirror diode and the copy back to ib_tail, and weakly through
* the tail, the RF pair and the RF gate level to the copy's gate. The resistor and the MIM are the
* only ways from ib_tail to the mirror devices and tail_gate is their only control, so every path
* round the loop passes tail_gate, where the loop is opened, and each returns to ib_tail through
* the copy. As in lna_loop, a unit AC current goes into ib_tail, then into tail_gate, and the
* four node voltages give the loop gain -z12 z21 / (z11 z22) with both nodes carrying their real
* loads. The sources carry no DC. The resistor and the MIM join the two nodes directly, so their
* own round trip counts in that figure: it reads 1.6 to 1.8 dB and 18 degrees under a break of the
* mirror gates that keeps their load (scratch copy of the extracted core, tt and ff_hot).
* ib_tail is the core's port ib_mix. tail_gate is named as in the extracted core, which signoff
* runs. A --schematic run names it xdut.xcore.xmixer.tail_gate, and the name here is then a node
* of its own, which carries no loop.
iinject_ib_tail 0 xdut.ib_mix dc 0 ac {inject_ib_tail}
iinject_tail_gate 0 xdut.xcore.xmixer_tail_gate dc 0 ac {inject_tail_gate}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

ac dec 40 1e3 10e9
let ib_tail = v(xdut.ib_mix)
let tail_gate = v(xdut.xcore.xmixer_tail_gate)
wrdata loop_ib_tail.txt ib_tail tail_gate

alterparam inject_ib_tail=0
alterparam inject_tail_gate=1
reset
ac dec 40 1e3 10e9
let ib_tail = v(xdut.ib_mix)
let tail_gate = v(xdut.xcore.xmixer_tail_gate)
wrdata loop_tail_gate.txt ib_tail tail_gate
.endc
.end
