.subckt mixer vdd vss rf_p rf_n lo_p lo_n if_p if_n ib_tail ib_bleed ib_gate

* RF GATE LEVEL
xrgl vdd ib_gate vss rppd w=1u l=6.7u          $ 1.8 kohm, 0.18 V below vdd at 100 uA
xrgp ib_gate rf_p vss rhigh w=0.5u l=7u        $ 23 kohm isolation
xrgn ib_gate rf_n vss rhigh w=0.5u l=7u        $ matches xrgp

* RF PAIR
xm1 drain_p rf_p tail vss sg13_lv_nmos w=50u l=0.13u ng=10    $ gm/ID 10.3 at 1 mA, VDSAT 0.18 V
xm2 drain_n rf_n tail vss sg13_lv_nmos w=50u l=0.13u ng=10    $ matches xm1

* TAIL MIRROR
* The diode sits under a one-finger copy of the RF pair whose gate is on the RF gate level,
* so its VDS follows the tail's VDS and the 20:1 ratio holds from ss_cold to ff_cold.
xmtr ib_tail ib_gate tail_copy vss sg13_lv_nmos w=5u l=0.13u ng=1    $ one RF pair finger at 100 uA
xmtd tail_copy ib_tail vss vss sg13_lv_nmos w=18u l=0.25u ng=3      $ three tail fingers at 100 uA
xmt tail ib_tail vss vss sg13_lv_nmos w=360u l=0.25u ng=60          $ gm/ID 14.5 at 2 mA, VDSAT 0.14 V

* CURRENT BLEED
xmbd ib_bleed ib_bleed vdd vdd sg13_lv_pmos w=7.2u l=0.35u ng=2    $ two bleed fingers at 100 uA
xmbp drain_p ib_bleed vdd vdd sg13_lv_pmos w=36u l=0.35u ng=10     $ gm/ID 5.5 at 0.5 mA, b = 0.5
xmbn drain_n ib_bleed vdd vdd sg13_lv_pmos w=36u l=0.35u ng=10     $ matches xmbp

* SWITCH QUAD
xrlop vdd lo_p vss rhigh w=0.5u l=7u           $ 23 kohm gate bias at vdd
xrlon vdd lo_n vss rhigh w=0.5u l=7u           $ matches xrlop
xs1 if_p lo_p drain_p vss sg13_lv_nmos w=28u l=0.13u ng=8     $ gm/ID 13 at 0.25 mA for a 0.6 V pp LO
xs2 if_n lo_n drain_p vss sg13_lv_nmos w=28u l=0.13u ng=8     $ matches xs1
xs3 if_n lo_p drain_n vss sg13_lv_nmos w=28u l=0.13u ng=8     $ matches xs1
xs4 if_p lo_n drain_n vss sg13_lv_nmos w=28u l=0.13u ng=8     $ matches xs1

* LOADS
xrlp vdd if_p vss rppd w=2u l=4.4u             $ 610 ohm, 0.3 V drop at 0.5 mA
xrln vdd if_n vss rppd w=2u l=4.4u             $ matches xrlp

.ends mixer
