.subckt lo_balun vdd vss in outp outn ibias

* INPUT
xrterm in vss vss rppd w=10u l=1.65u $ 50 ohm termination
xcpad in vss cparasitic c=80f $ estimated pad and ESD load
xcc in gatep cap_cmim w=36.5u l=36.5u $ 2 pF against about 40 fF at the gate
xcgnd gaten vss cap_cmim w=52u l=52u $ 4 pF, 16 ohm at the LO

* GATE BIAS
xrgp vdd gatep vss rppd w=0.5u l=20u $ 10 kohm, 200 times the source
xrgn vdd gaten vss rppd w=0.5u l=20u $ 10 kohm, matches the driven side

* PAIR
xm1 outn gatep tail vss sg13_lv_nmos w=92u l=0.13u ng=20 $ gm/ID 11 at 1.5 mA, VGS 0.57 V keeps the tail node high
xm2 outp gaten tail vss sg13_lv_nmos w=92u l=0.13u ng=20 $ matches xm1

* LOADS
xrl1 vdd outn vss rppd w=5u l=2u $ 118 ohm for 0.64 V pp at the switch gates
xrl2 vdd outp vss rppd w=5u l=2u $ matches xrl1
xcwp outp vss cparasitic c=10f $ estimated wire load
xcwn outn vss cparasitic c=10f $ estimated wire load

* TAIL MIRROR
xmd ibias ibias vss vss sg13_lv_nmos w=3.12u l=0.5u ng=1 $ one finger of the tail, gm/ID 6 at 100 uA
xmt tail ibias vss vss sg13_lv_nmos w=93.6u l=0.5u ng=30 $ 30 fingers for 3.0 mA, gm/ID 6 for low Ct
* Hold the tail gate with 4 pF. Through the tail's Cgd the tail node otherwise moves its
* own gate, and the common-mode current it draws unbalances the outputs by about 2 dB.
xctg ibias vss cap_cmim w=52u l=52u $ 4 pF, 16 ohm against 120 fF of Cgd

.ends lo_balun
