.subckt mixer vdd vss rf_p rf_n lo_p lo_n if_p if_n ib_tail ib_bleed ib_gate

* RF GATE BIAS
xrgl vdd ib_gate vss rppd w=1u l=7.4u          $ 2.0 kohm, 0.2 V drop at 100 uA
xrgp ib_gate rf_p vss rhigh w=0.5u l=7u        $ 23 kohm isolation
xrgn ib_gate rf_n vss rhigh w=0.5u l=7u        $ same as xrgp

* RF PAIR
xm1 drain_p rf_p tail vss sg13_lv_nmos w=45u l=0.13u ng=10    $ gm/ID 10 at 1 mA
xm2 drain_n rf_n tail vss sg13_lv_nmos w=45u l=0.13u ng=10    $ same as xm1

* TAIL MIRROR
xmtr ib_tail ib_gate tail_replica vss sg13_lv_nmos w=4.5u l=0.13u ng=1    $ one finger of the RF pair, copies the tail level
xmtd tail_replica ib_tail vss vss sg13_lv_nmos w=10u l=0.25u ng=2   $ two fingers of the tail, 100 uA
xmt tail ib_tail vss vss sg13_lv_nmos w=200u l=0.25u ng=40    $ 2.0 mA at gm/ID 12, low VDSAT
xcwt tail vss cparasitic c=5f                  $ estimated wire load

* CURRENT BLEED
xmbd ib_bleed ib_bleed vdd vdd sg13_lv_pmos w=8.8u l=0.35u ng=2    $ 100 uA diode
xmbp drain_p ib_bleed vdd vdd sg13_lv_pmos w=35.2u l=0.35u ng=8    $ 0.4 mA at gm/ID 6
xmbn drain_n ib_bleed vdd vdd sg13_lv_pmos w=35.2u l=0.35u ng=8    $ same as xmbp
xcwdp drain_p vss cparasitic c=5f              $ estimated wire load
xcwdn drain_n vss cparasitic c=5f              $ estimated wire load

* SWITCH QUAD
xrlop vdd lo_p vss rhigh w=0.5u l=7u           $ 23 kohm gate bias at vdd
xrlon vdd lo_n vss rhigh w=0.5u l=7u           $ same as xrlop
xs1 if_p lo_p drain_p vss sg13_lv_nmos w=14u l=0.13u ng=4     $ gm/ID 10 at 0.3 mA
xs2 if_n lo_n drain_p vss sg13_lv_nmos w=14u l=0.13u ng=4     $ same as xs1
xs3 if_n lo_p drain_n vss sg13_lv_nmos w=14u l=0.13u ng=4     $ same as xs1
xs4 if_p lo_n drain_n vss sg13_lv_nmos w=14u l=0.13u ng=4     $ same as xs1
xcwlp lo_p vss cparasitic c=5f                 $ estimated wire load
xcwln lo_n vss cparasitic c=5f                 $ estimated wire load

* LOADS
xrlp vdd if_p vss rppd w=2u l=4.8u             $ 660 ohm
xrln vdd if_n vss rppd w=2u l=4.8u             $ same as xrlp

.ends mixer
