nemix input compression, RF level stepped from -50 dBm
.include netlist.sp

.param vdd=1.2
.param lo_dbm=0
.func emf(dbm) {2*sqrt(2*50*1e-3*pow(10, dbm/10))}

vvdd vdd 0 {vdd}
iiref vdd iref dc 100u

* RF LEVEL STEPS
* Each level is held 110 ns: a 10 ns settle, then one whole IF period that the measurement reads.
* The steps stop at -16 dBm, over 6 dB above the highest 1 dB point of the five corners
* (-22.7 dBm at ff_hot); the measurement fails where no step brackets the point.
vlevel rf_level 0 pwl(0.00n {emf(-50)}
+ 110.00n {emf(-50)}
+ 110.01n {emf(-38)}
+ 220.01n {emf(-38)}
+ 220.02n {emf(-34)}
+ 330.02n {emf(-34)}
+ 330.03n {emf(-31)}
+ 440.03n {emf(-31)}
+ 440.04n {emf(-28)}
+ 550.04n {emf(-28)}
+ 550.05n {emf(-26)}
+ 660.05n {emf(-26)}
+ 660.06n {emf(-24)}
+ 770.06n {emf(-24)}
+ 770.07n {emf(-22)}
+ 880.07n {emf(-22)}
+ 880.08n {emf(-20)}
+ 990.08n {emf(-20)}
+ 990.09n {emf(-18)}
+ 1100.09n {emf(-18)}
+ 1100.10n {emf(-16)}
+ 1210.10n {emf(-16)})
brf rf_emf 0 v = v(rf_level)*sin(2*3.14159265358979*2.46e9*time)
rrf rf_emf rf_in 50
vlo lo_emf 0 dc 0 sin(0 {emf(lo_dbm)} 2.45e9)
rlo lo_emf lo_in 50

xdut vdd 0 iref rf_in lo_in if_p if_n vdd nemix

.include if_load.sp

.tran 10p 1210.10n 0 10p
.save v(rf_level) v(rf_emf) v(if_p) v(if_n)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata compression.txt v(rf_level) v(rf_emf) v(if_p) v(if_n)
.endc
.end
