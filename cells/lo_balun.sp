.subckt lo_balun vdd vss in outp outn ibias vdd_sw

* INPUT
* A MIM divider passes about 0.7 of the LO at the port to the driven gate. The wide pair steers
* the whole tail with that, and the smaller swing keeps the driven device out of triode on the
* crest, where its gate rises while its drain falls by the full tail current in the load.
xrterm in vss vss rppd w=10u l=1.65u $ 50 ohm termination
xcc in gatep cap_cmim w=36.5u l=36.5u $ 2 pF series arm of the divider
xcs gatep vss cap_cmim w=19u l=19u $ 0.54 pF shunt arm; with the gate's own load about 0.7 passes
xcgnd gaten vss cap_cmim w=52u l=52u $ 4 pF, 16 ohm at the LO

* GATE LEVEL
* The gate level is the VGS of a narrow NMOS diode plus the drop of a poly resistor under it, fed
* from vdd by a second poly resistor. With the drop at 0.55 of the feed, the level follows about
* two thirds of the threshold and a third of vdd. At 1.08 V both ends of the window bind: the
* tail at ss, whose VGS is high, and the driven device on the crest at ff, whose threshold is
* low; a level that followed vdd more would starve the driven device at ff and 1.08 V.
xrlevel_top vdd_sw glevel vss rppd w=0.5u l=20u $ 10.3 kohm
xmlevel glevel glevel level_mid vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ narrow, its VGS tracks the pair's threshold
xrlevel_drop level_mid vss vss rppd w=0.5u l=11u $ 5.7 kohm
xclevel glevel vss cap_cmim w=30u l=30u $ 1.3 pF holds the level against the gate feeds
xrgp glevel gatep vss rppd w=0.5u l=20u $ 10 kohm, 200 times the source
xrgn glevel gaten vss rppd w=0.5u l=20u $ 10 kohm, matches the driven side

* PAIR
xm1 outn gatep tail vss sg13_lv_nmos w=276u l=0.13u ng=60 $ gm/ID 15 at 1.5 mA; 50 uA a finger on the crest, low VDSAT there
xm2 outp gaten tail vss sg13_lv_nmos w=276u l=0.13u ng=60 $ matches xm1
* The driven device's Cgd feeds its gate forward into outn, a lag on that side. A MIM on the tail
* gives the driven side an equal lead. Its size comes from a sweep on the extracted cell.
xctail tail vss cap_cmim w=9u l=9u $ 0.12 pF, phase error 0.5 to 2.1 degrees over the corners, extracted

* LOADS
xrl1 vdd outn vss rppd w=5u l=2u $ 118 ohm, 0.57 V pp at the switch gates at tt
xrl2 vdd outp vss rppd w=5u l=2u $ matches xrl1

* TAIL MIRROR
xmd ibias ibias vss vss sg13_lv_nmos w=8u l=0.5u ng=1 $ one finger of the tail at 100 uA, gm/ID 9.2
xmt tail ibias vss vss sg13_lv_nmos w=240u l=0.5u ng=30 $ 30 fingers for 3.0 mA, VDSAT 0.20 V at tt
* Hold the tail gate with 4 pF. Through the tail's Cgd the tail node otherwise moves its
* own gate, and the common-mode current it draws unbalances the outputs by about 2 dB.
xctg ibias vss cap_cmim w=52u l=52u $ 4 pF, 16 ohm against the tail's Cgd

.ends lo_balun
