.subckt lna vdd vss in out ibias

* INPUT MATCH
xpad in vss cparasitic c=80f $ estimated bond pad and ESD load
xcdc in coupled cap_cmim w=51.6u l=51.6u $ 4 pF, large so that its corner spread barely moves the match
xlg coupled gate coil l=6.9n $ tunes the input loop to 2.45 GHz with Cgs, Cex and Cdc
xcex gate source cap_cmim w=10u l=10u $ 150 fF keeps NF within 0.05 dB of its best and brings Lg down to 7 nH
xls source vss coil l=0.6n $ sets the real part of the input impedance
xwire_coupled coupled vss cparasitic c=3f $ estimated wire load
xwire_gate gate vss cparasitic c=5f $ estimated wire load
xwire_source source vss cparasitic c=5f $ estimated wire load

* CASCODE
xm1 cascode gate source vss sg13_lv_nmos w=336u l=0.13u ng=42 $ gm/ID 12 at 4 mA (table 327 um), 8 um fingers
xm2 out vdd cascode vss sg13_lv_nmos w=100.8u l=0.13u ng=42 $ gm/ID 8 at 4 mA (table 97 um), little capacitance on out
xwire_cascode cascode vss cparasitic c=5f $ estimated wire load

* DRAIN TANK
* The tank resistor is rsil because its positive temperature coefficient offsets the fall of gm
* when hot. At -40 C with res_bcs it is about 30 % low and the gain drops by about 3 dB.
xld vdd out coil l=8n $ a spiral of realistic size on the top metal
xc_tank out vss cap_cmim w=15u l=15u $ 0.35 pF, with the M2 drain and the balun load tunes 8 nH to 2.45 GHz
xr_tank vdd out vss rsil w=4u l=32u $ 58 ohm, makes up the coil loss
xwire_out out vss cparasitic c=5f $ estimated wire load

* BIAS REPLICA
* The shift PMOS holds the replica cascode drain one VSG above the replica M1 drain, so both replica
* devices stay saturated from 1.08 to 1.32 V. Tying the M1 replica gate to the top of the stack instead
* puts the M2 replica in triode at 1.32 V and lets M1 run about 9 % high.
xm1_replica replica_middle bias vss vss sg13_lv_nmos w=32u l=0.13u ng=4 $ four M1 fingers at 387.5 uA, a quarter of the threshold variance of one
xm2_replica ibias vdd replica_middle vss sg13_lv_nmos w=9.6u l=0.13u ng=4 $ four M2 fingers, copies the M1 drain voltage
xm_shift bias replica_middle ibias vdd sg13_lv_pmos w=11u l=0.5u ng=2 $ gm/ID 24 at 2 uA (table 10.9 um)
xr_shift bias vss vss rhigh w=0.5u l=88u $ 285 kohm, about 2 uA through the shift PMOS
xc_bypass bias bypass_zero cap_cmim w=51.6u l=51.6u $ 4 pF, dominant pole of the bias loop
xr_zero bypass_zero vss vss rppd w=1u l=4u $ 1 kohm, zero near 40 MHz lifts the margin above 80 degrees
xr_feed bias gate vss rppd w=1u l=38u $ 9.8 kohm, still above 5 kohm at res_bcs

* START-UP
* The replica loop has a second state with the replica off and ibias at vdd. The stack then sees
* most of vdd and lifts the bias node. In operation its gates sit 0.15 to 0.52 V above the bias
* node, and three narrow devices in series keep its leakage at 1 uA or less (ff_hot).
* The resistor pulls the replica drain node down in the off state, which opens the level shift,
* and gives ngspice's operating-point search a way out of that state. Without it gmin and source
* stepping fail at ss_cold. Its 1 to 2 uA pass the replica M1 and lower the LNA current by 0.5 %
* at most.
xm_start1 vdd ibias start_upper vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ narrowest, shortest for the highest threshold
xm_start2 start_upper ibias start_lower vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ as xm_start1
xm_start3 start_lower ibias bias vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ as xm_start1
xr_start replica_middle vss vss rhigh w=0.5u l=100u $ 320 kohm, starts the loop on its own too
.ends lna
