.subckt coil a b l=1n
.param q=12 fq=2.45e9
lcoil a mid {l}
* The kit has no inductor model. The loss is fixed at its 2.45 GHz value, so Q rises
* above that frequency and falls below it.
rloss mid b {2*3.14159265*fq*l/q}
.ends coil
