nemix bias bank output resistance
.include netlist.sp

.param vdd=1.2

vvdd vdd 0 {vdd}
* A 10 % step on the reference shows the settling of the follower loop in the NMOS reference.
iiref vdd iref dc 100u pwl(0 100u 0.5u 100u 0.501u 110u)

* Each output is held at about its load node's level and driven with a 1 V AC test signal;
* the AC current that flows is 1 / Rout.
vlna ib_lna 0 dc 0.75 ac 1
vrfb ib_rfb 0 dc 0.65 ac 1
vlob ib_lob 0 dc 0.6 ac 1
vmix ib_mix 0 dc 0.45 ac 1
vbleed ib_bleed 0 dc {vdd-0.65} ac 1
vgate ib_gate 0 dc 0.8 ac 1
vmix_q ib_mix_q 0 dc 0.45 ac 1
vbleed_q ib_bleed_q 0 dc {vdd-0.65} ac 1
vgate_q ib_gate_q 0 dc 0.8 ac 1
vdiv_lev ib_div_lev 0 dc 0.6 ac 1
vdiv_tail ib_div_tail 0 dc 0.6 ac 1

xbias vdd 0 iref ib_lna ib_rfb ib_lob ib_mix ib_bleed ib_gate vdd vdd_sw vdd_if
+ ib_mix_q ib_bleed_q ib_gate_q ib_div_lev ib_div_tail bias

.control
set num_threads=1
op
foreach output vlna vrfb vlob vmix vbleed vgate vmix_q vbleed_q vgate_q vdiv_lev vdiv_tail
  let current = abs(i({$output}))*1e6
  echo "output current of $output: $&current uA"
end
ac lin 1 1e3 1e3
foreach output vrfb vlob vdiv_lev vdiv_tail
  let resistance = 1/abs(i({$output}))/1e3
  echo "rout_kohm = $&resistance"
end

* The mixer's tail and bleed outputs are four copies in parallel. Each copy has four times the
* resistance seen at the port.
foreach output vmix vbleed vmix_q vbleed_q
  let resistance = 4/abs(i({$output}))/1e3
  echo "rout_kohm = $&resistance"
end

* The gate-level feed has no cascode, because the mixer's gate level leaves it no room at 1.08 V.
* It drives a diode of about 1 kohm, so it is printed apart from the row.
let resistance = 1/abs(i(vgate))/1e3
echo "gate_feed_rout_kohm = $&resistance"
let resistance = 1/abs(i(vgate_q))/1e3
echo "gate_q_feed_rout_kohm = $&resistance"

* The LNA feed has no cascode either: the top of the LNA's replica stack leaves it one VSDSAT and
* its margin at ss_hot. The replica loop holds that node at a few hundred ohms, so it is printed
* apart too, per copy of the reference (3.875 copies wide).
let resistance = 3.875/abs(i(vlna))/1e3
echo "lna_feed_rout_kohm = $&resistance"

* REFERENCE STEP
tran 1n 2u
foreach node nmirror_gate pmirror_gate
  let gate = v(xbias.{$node})
  meas tran before avg gate from=0.4u to=0.5u
  meas tran after avg gate from=1.8u to=2u
  meas tran highest max gate from=0.5u to=2u
  meas tran lowest min gate from=0.5u to=2u
  let step = after - before
  let overshoot = 100*(highest - after)/step
  if step < 0
    let overshoot = 100*(lowest - after)/step
  end
  echo "reference_overshoot_pct = $&overshoot"
end
.endc
.end
