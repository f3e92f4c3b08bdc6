.subckt lo_balun vdd vss in outp outn ibias

* INPUT
* A MIM divider passes about 0.7 of the LO at the port to the driven gate. The wide pair steers
* the whole tail with that, and the smaller swing keeps the driven device out of triode on the
* crest, where its gate rises while its drain falls by the full tail current in the load.
xrterm in vss vss rppd w=10u l=1.65u $ 50 ohm termination
xcpad in vss cparasitic c=80f $ estimated pad and ESD load
xcc in gatep cap_cmim w=36.5u l=36.5u $ 2 pF series arm of the divider
xcs gatep vss cap_cmim w=17u l=17u $ 0.44 pF shunt arm; with the gate's own load about 0.7 passes
xcgnd gaten vss cap_cmim w=52u l=52u $ 4 pF, 16 ohm at the LO

* GATE LEVEL
* The gate level is the VGS of a pair finger plus the drop of a poly resistor, fed from vdd by a
* second poly resistor. The finger tracks the pair's threshold, so at ff the level falls with it
* and the extra supply goes to the driven device on the crest instead of the tail. The drop is a
* resistor ratio times vdd less the level, which puts the tail about 80 mV above its VDSAT at
* ss and about 300 mV at ff, while the driven device keeps 80 mV or more on the crest.
xrlevel_top vdd glevel vss rppd w=0.5u l=16u $ 8.2 kohm, 28 uA at tt
xmlevel glevel glevel level_mid vss sg13_lv_nmos w=4.6u l=0.13u ng=1 $ one pair finger
xrlevel_drop level_mid vss vss rppd w=0.5u l=30u $ 15.4 kohm, 0.44 V at tt (level 0.97 V)
xclevel glevel vss cap_cmim w=30u l=30u $ 1.3 pF holds the level against the gate feeds
xrgp glevel gatep vss rppd w=0.5u l=20u $ 10 kohm, 200 times the source
xrgn glevel gaten vss rppd w=0.5u l=20u $ 10 kohm, matches the driven side

* PAIR
xm1 outn gatep tail vss sg13_lv_nmos w=276u l=0.13u ng=60 $ gm/ID 15 at 1.5 mA; 50 uA a finger on the crest, low VDSAT there
xm2 outp gaten tail vss sg13_lv_nmos w=276u l=0.13u ng=60 $ matches xm1

* LOADS
xrl1 vdd outn vss rppd w=5u l=2u $ 118 ohm for 0.64 V pp at the switch gates
xrl2 vdd outp vss rppd w=5u l=2u $ matches xrl1
xcwp outp vss cparasitic c=10f $ estimated wire load
xcwn outn vss cparasitic c=10f $ estimated wire load

* TAIL MIRROR
xmd ibias ibias vss vss sg13_lv_nmos w=8u l=0.5u ng=1 $ one finger of the tail at 100 uA, gm/ID 9.2
xmt tail ibias vss vss sg13_lv_nmos w=240u l=0.5u ng=30 $ 30 fingers for 3.0 mA, VDSAT 0.20 V at tt
* Hold the tail gate with 4 pF. Through the tail's Cgd the tail node otherwise moves its
* own gate, and the common-mode current it draws unbalances the outputs by about 2 dB.
xctg ibias vss cap_cmim w=52u l=52u $ 4 pF, 16 ohm against the tail's Cgd

.ends lo_balun
