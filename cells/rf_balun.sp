.subckt rf_balun vdd vss in outp outn ibias vdd_sw

* INPUT COUPLING
xcc in gate_in cap_cmim w=18u l=18u            $ 0.5 pF, about 10 times the pair gate load
xcg gate_ref vss cap_cmim w=52u l=52u          $ 4.1 pF, reference gate at AC ground

* GATE FEED
xrgi vdd_sw gate_in vss rhigh w=0.5u l=7u         $ 23 kohm, far above the LNA tank
xrgr vdd_sw gate_ref vss rhigh w=0.5u l=7u        $ matches xrgi

* PAIR
xm1 outn gate_in tail vss sg13_lv_nmos w=80u l=0.13u ng=16    $ gm/ID 12 at 1 mA, gm well above w Ct
xm2 outp gate_ref tail vss sg13_lv_nmos w=80u l=0.13u ng=16   $ matches xm1

* LOADS
* The reference side's load is 9 % longer. Through the tail's admittance at 2.45 GHz xm2 carries
* 5 to 8 % less signal current than xm1, which equal loads pass on as 0.4 to 0.65 dB.
xrlp vdd outp vss rppd w=4u l=3.9u             $ 270 ohm
xrln vdd outn vss rppd w=4u l=3.57u            $ 250 ohm, 4 to 5 dB into the mixer gates

* TAIL MIRROR
xmd ibias ibias vss vss sg13_lv_nmos w=4u l=1u ng=1           $ one tail finger at 100 uA
xmt tail ibias vss vss sg13_lv_nmos w=80u l=1u ng=20          $ gm/ID 5 at 2 mA, L = 1 um for Rt above 20/gm
* Hold the mirror gate at AC ground. Through the tail's gate-drain overlap the tail swing
* otherwise moves the gate and halves Rt at 2.45 GHz.
xcd ibias vss cap_cmim w=35u l=35u             $ 1.9 pF

.ends rf_balun
