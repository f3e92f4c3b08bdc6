two-pole loop through two nodes, opened as the LNA loop bench opens it
* Each node has 1 kohm to ground and each transconductor is 10 mS, so the loop gain is 100 at
* DC with poles at 1 / (2 pi 1 kohm 1 nF) and 1 / (2 pi 1 kohm 10 pF).
.param inject_bias=1 inject_middle=0
rbias bias 0 1k
cbias bias 0 1n
rmiddle middle 0 1k
cmiddle middle 0 10p
gforward middle 0 bias 0 10m
greturn 0 bias middle 0 10m
iinject_bias 0 bias dc 0 ac {inject_bias}
iinject_middle 0 middle dc 0 ac {inject_middle}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 40 1e3 10e9
let bias = v(bias)
let middle = v(middle)
wrdata loop_bias.txt bias middle
alterparam inject_bias=0
alterparam inject_middle=1
reset
ac dec 40 1e3 10e9
let bias = v(bias)
let middle = v(middle)
wrdata loop_middle.txt bias middle
.endc
.end
