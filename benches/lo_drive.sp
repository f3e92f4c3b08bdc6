nemix LO balun alone, 0 dBm at 2.45 GHz from 50 ohm into the core's switch gates
.include ../cells/lo_balun.sp

.param vdd=1.2
.param lo_dbm=0
.func emf(dbm) {2*sqrt(2*50*1e-3*pow(10, dbm/10))}

vvdd vdd 0 {vdd}

* LO SOURCE
vlo lo_emf 0 dc 0 sin(0 {emf(lo_dbm)} 2.45e9)
rlo lo_emf lo_in 50
xpad_lo lo_in 0 cparasitic c=80f $ estimated pad and ESD load, as in the chain top

* BALUN
iib_lob vdd ib_lob dc 100u
xdut vdd 0 lo_in lo_p lo_n ib_lob vdd lo_balun
xwire_lop lo_p 0 cparasitic c=20f $ estimated top-level wire, as in the chain top
xwire_lon lo_n 0 cparasitic c=20f

* CORE LO COUPLING
xclp lo_p mix_lo_p cap_cmim w=25u l=25u
xcln lo_n mix_lo_n cap_cmim w=25u l=25u

* SWITCH GATE LEVEL
* The mixer's own divider from vdd to the RF gate level, whose diode takes the bank's 100 uA.
iib_gate vdd ib_gate dc 100u
xmgate ib_gate ib_gate 0 0 sg13_lv_nmos w=1.15u l=0.13u ng=1
xrlt vdd lo_bias 0 rhigh w=0.5u l=9.72u
xrlb lo_bias ib_gate 0 rhigh w=0.5u l=20.68u
xrlop lo_bias mix_lo_p 0 rhigh w=0.5u l=7u
xrlon lo_bias mix_lo_n 0 rhigh w=0.5u l=7u

* SWITCH QUAD
* Each side's switches carry the RF pair's 1 mA less the bled 0.55 mA. The sinks stand in for the
* RF pair, so the pair's drain capacitance is not on the switch sources.
xs1 if_p mix_lo_p drain_p 0 sg13_lv_nmos w=64u l=0.13u ng=16
xs2 if_n mix_lo_n drain_p 0 sg13_lv_nmos w=64u l=0.13u ng=16
xs3 if_n mix_lo_p drain_n 0 sg13_lv_nmos w=64u l=0.13u ng=16
xs4 if_p mix_lo_n drain_n 0 sg13_lv_nmos w=64u l=0.13u ng=16
idrain_p drain_p 0 dc 450u
idrain_n drain_n 0 dc 450u
xrlp vdd if_p 0 rppd w=2u l=3.54u
xrln vdd if_n 0 rppd w=2u l=3.54u
.include if_load.sp

* The gate feeds and the coupling caps settle in about 20 ns; the phase is read over the last 49
* LO periods, 20 ns.
.tran 5p 40n 0 5p
.save v(mix_lo_p) v(mix_lo_n)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

run
wrdata lo_drive.txt v(mix_lo_p) v(mix_lo_n)
.endc
.end
