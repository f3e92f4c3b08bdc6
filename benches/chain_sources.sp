* CHAIN STIMULUS
* Supply, bench reference, RF and LO sources behind 50 ohm, the chain and its IF load. The
* including deck sets rf_dbm and lo_dbm.
.func emf(dbm) {2*sqrt(2*50*1e-3*pow(10, dbm/10))}

vvdd vdd 0 {vdd}
iiref vdd iref dc 100u

vrf rf_emf 0 dc 0 sin(0 {emf(rf_dbm)} 2.46e9)
rrf rf_emf rf_in 50
vlo lo_emf 0 dc 0 sin(0 {emf(lo_dbm)} 2.45e9)
rlo lo_emf lo_in 50

xdut vdd 0 iref rf_in lo_in if_p if_n vdd nemix

.include if_load.sp
