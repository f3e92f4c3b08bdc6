.subckt rf_balun vdd vss in outp outn ibias

* INPUT COUPLING
xcc in gate_in cap_cmim w=18u l=18u            $ 0.5 pF, about 20 times the pair gate capacitance
xcg gate_ref vss cap_cmim w=52u l=52u          $ 4.1 pF, holds the reference gate at AC ground

* GATE FEED
xrgi vdd gate_in vss rhigh w=0.5u l=7u         $ 23 kohm, far above the LNA tank impedance
xrgr vdd gate_ref vss rhigh w=0.5u l=7u        $ 23 kohm, matches the driven side

* PAIR
xm1 outn gate_in tail vss sg13_lv_nmos w=80u l=0.13u ng=16    $ gm/ID 12 at 1 mA, gm 12 mS against the tail pole
xm2 outp gate_ref tail vss sg13_lv_nmos w=80u l=0.13u ng=16   $ same as xm1

* LOADS
xrlp vdd outp vss rppd w=4u l=1.5u             $ 115 ohm, sets gm R near 2 dB
xrln vdd outn vss rppd w=4u l=1.5u             $ same as xrlp

* TAIL MIRROR
xmd ibias ibias vss vss sg13_lv_nmos w=3.2u l=0.5u ng=1       $ one finger of the tail, 100 uA
xmt tail ibias vss vss sg13_lv_nmos w=64u l=0.5u ng=20        $ 20 fingers for 2.0 mA, gm/ID 6 keeps W and Ct small
xcwt tail vss cparasitic c=5f                  $ estimated wire load
xcwp outp vss cparasitic c=5f                  $ estimated wire load
xcwn outn vss cparasitic c=5f                  $ estimated wire load

.ends rf_balun
