.subckt mixer vdd vss rf_p rf_n lo_p lo_n if_p if_n ib_tail ib_bleed ib_gate vdd_sw vdd_if

* RF GATE LEVEL
* A narrow copy of an RF pair finger at the pair's own current sets the gate level. Its VGS exceeds
* the pair's by about the tail's VDSAT plus 60 mV at every corner, so the tail keeps its margin
* whatever the supply.
xmgate ib_gate ib_gate vss vss sg13_lv_nmos w=1.15u l=0.13u ng=1 $ under a fifth of a pair finger at 100 uA
xrgp ib_gate rf_p vss rhigh w=0.5u l=7u        $ 23 kohm isolation
xrgn ib_gate rf_n vss rhigh w=0.5u l=7u        $ matches xrgp

* RF PAIR
xm1 drain_p rf_p tail vss sg13_lv_nmos w=72u l=0.13u ng=12    $ gm/ID 12 at 1 mA, VDSAT 0.17 V
xm2 drain_n rf_n tail vss sg13_lv_nmos w=72u l=0.13u ng=12    $ matches xm1

* TAIL MIRROR
* The diode sits under a copy of the RF pair at the pair's density on the same gate level, so its
* VDS equals the tail's. The copy needs its drain above the tail node by its own VDSAT. The tail's
* VGS alone leaves it in triode when hot, so the mirror gates hang from the copy's drain through a
* resistor, and a one-finger diode at the mirror gate draws the resistor's current. Eleven diode
* fingers and the one of the sink share the 400 uA, so the tail still runs sixty fingers' worth.
xmtr ib_tail ib_gate tail_copy vss sg13_lv_nmos w=24u l=0.13u ng=4   $ four RF pair fingers at 367 uA
xrts ib_tail tail_gate vss rppd w=0.5u l=18u     $ 11 kohm, lifts the copy's drain 0.3 V above the mirror gates
xcts ib_tail tail_gate cap_cmim w=20u l=20u     $ 0.6 pF, ties the two nodes above the mirror loop's crossover
xmts tail_gate tail_gate vss vss sg13_lv_nmos w=7.5u l=0.25u ng=1  $ 33 uA at its higher VDS, draws the lift
xmtd tail_copy tail_gate vss vss sg13_lv_nmos w=110u l=0.25u ng=11  $ eleven tail fingers at 367 uA
xmt tail tail_gate vss vss sg13_lv_nmos w=600u l=0.25u ng=60        $ gm/ID 17 at 2 mA, 10 um fingers

* CURRENT BLEED
xmbd ib_bleed ib_bleed vdd vdd sg13_lv_pmos w=41.4u l=0.25u ng=9   $ nine bleed fingers at 400 uA
xmbp drain_p ib_bleed vdd vdd sg13_lv_pmos w=57u l=0.25u ng=12     $ twelve fingers 3 % wider than the diode's, b = 0.55
xmbn drain_n ib_bleed vdd vdd sg13_lv_pmos w=57u l=0.25u ng=12     $ matches xmbp

* SWITCH QUAD
* The LO gate level divides the span from the RF gate level to vdd. Its share of the RF gate level
* moves it with the threshold: at 1.08 V and 85 C the switches bind on the LO crest at ff and the
* RF pair at ss. The wide switches run at a low VGS, which leaves room over the RF pair, and the
* 0.68 share hands that room to the switches where the span is large, at ff and at high supply.
xrlt vdd_sw lo_bias vss rhigh w=0.5u l=9.72u      $ 32 kohm, upper part of the divider
xrlb lo_bias ib_gate vss rhigh w=0.5u l=20.68u $ 68 kohm, lower part, 0.68 of the span
xrlop lo_bias lo_p vss rhigh w=0.5u l=7u       $ 23 kohm gate feed
xrlon lo_bias lo_n vss rhigh w=0.5u l=7u       $ matches xrlop
xs1 if_p lo_p drain_p vss sg13_lv_nmos w=64u l=0.13u ng=16    $ gm/ID 16 to 20 at the LO crossing, a window of 100 to 125 mV
xs2 if_n lo_n drain_p vss sg13_lv_nmos w=64u l=0.13u ng=16    $ matches xs1
xs3 if_n lo_p drain_n vss sg13_lv_nmos w=64u l=0.13u ng=16    $ matches xs1
xs4 if_p lo_n drain_n vss sg13_lv_nmos w=64u l=0.13u ng=16    $ matches xs1

* LOADS
xrlp vdd_if if_p vss rppd w=2u l=3.54u            $ 500 ohm, 0.23 V drop at 0.45 mA
xrln vdd_if if_n vss rppd w=2u l=3.54u            $ matches xrlp

.ends mixer
