nemix LNA replica bias loop gain, opened at the replica drain node
.include netlist.sp

.param vdd=1.2
.param inject_bias=1 inject_middle=0

* SUPPLY AND REFERENCE
vvdd vdd 0 {vdd}
iiref vdd iref dc 100u
rrf rf_in 0 50
rlo lo_in 0 50

xdut vdd 0 iref rf_in lo_in if_p if_n vdd nemix

.include if_load.sp

* INJECTION
* The supplied cell takes no series element, so the loop is opened by algebra instead. A unit AC
* current goes into the bias node, then into the replica drain node, and the four node voltages
* give the loop gain -z12 z21 / (z11 z22) with both nodes carrying their real loads. Every path
* round the loop passes the replica drain node. The sources carry no DC.
iinject_bias 0 xdut.xlna.bias dc 0 ac {inject_bias}
iinject_middle 0 xdut.xlna.replica_middle dc 0 ac {inject_middle}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

ac dec 40 1e3 10e9
let bias = v(xdut.xlna.bias)
let middle = v(xdut.xlna.replica_middle)
wrdata loop_bias.txt bias middle

alterparam inject_bias=0
alterparam inject_middle=1
reset
ac dec 40 1e3 10e9
let bias = v(xdut.xlna.bias)
let middle = v(xdut.xlna.replica_middle)
wrdata loop_middle.txt bias middle
.endc
.end
