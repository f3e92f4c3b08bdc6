.subckt lo_balun vdd vss in outp outn ibias

* INPUT TERMINATION
xrterm in vss vss rppd w=10u l=1.65u
xcpad in vss cparasitic c=80f
xcc in gatep cap_cmim w=36.5u l=36.5u
xcgnd gaten vss cap_cmim w=52u l=52u

* GATE BIAS
xrgp vdd gatep vss rppd w=0.5u l=20u
xrgn vdd gaten vss rppd w=0.5u l=20u

* PAIR AND LOADS
xm1 outn gatep tail vss sg13_lv_nmos w=68u l=0.13u ng=16
xm2 outp gaten tail vss sg13_lv_nmos w=68u l=0.13u ng=16
xrl1 vdd outn vss rppd w=5u l=2.62u
xrl2 vdd outp vss rppd w=5u l=2.62u
xcwp outp vss cparasitic c=10f
xcwn outn vss cparasitic c=10f

* TAIL MIRROR
xmd ibias ibias vss vss sg13_lv_nmos w=7.7u l=0.35u ng=1
xmt tail ibias vss vss sg13_lv_nmos w=231u l=0.35u ng=30

.ends lo_balun
