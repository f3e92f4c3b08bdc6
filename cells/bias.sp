.subckt bias vdd vss iref ib_lna ib_rfb ib_lob ib_mix ib_bleed ib_gate

* NMOS REFERENCE
* The cascode gates take iref itself and the mirror gates sit one level shift lower, so no
* other branch feeds this one. The shift is silicided poly because its positive temperature
* coefficient follows the rise of VDSAT with temperature; rppd would leave ss_hot in triode.
xrnshift iref nmirror_gate vss rsil w=0.5u l=136u $ 1.85 kohm, mirror VDS at VDSAT + 55 mV at ss_cold
* The reference cascode sits at the edge of saturation at tt and when hot, which lifts every
* output by 1 to 5 %.
xmref_cascode nmirror_gate iref ref_mid vss sg13_lv_nmos w=100u l=0.5u ng=10 $ matches the output cascodes
xmref_mirror ref_mid nmirror_gate vss vss sg13_lv_nmos w=100u l=0.5u ng=10 $ gm/ID 21 at 100 uA, VDSAT 0.1 V at ss_cold

* SUNK OUTPUTS
xmbleed_cascode ib_bleed iref bleed_mid vss sg13_lv_nmos w=100u l=0.5u ng=10 $ low VDSAT for the 0.3 V bleed node
xmbleed_mirror bleed_mid nmirror_gate vss vss sg13_lv_nmos w=100u l=0.5u ng=10 $ copy of the reference
xmgate_cascode ib_gate iref gate_mid vss sg13_lv_nmos w=100u l=0.5u ng=10 $ same cascode as the bleed output
xmgate_mirror gate_mid nmirror_gate vss vss sg13_lv_nmos w=100u l=0.5u ng=10 $ copy of the reference

* PMOS REFERENCE
xmfeed_cascode pcascode_gate iref feed_mid vss sg13_lv_nmos w=100u l=0.5u ng=10 $ sunk output feeding the PMOS side
xmfeed_mirror feed_mid nmirror_gate vss vss sg13_lv_nmos w=100u l=0.5u ng=10 $ copy of the reference
xrpshift pmirror_gate pcascode_gate vss rsil w=0.5u l=136u $ 1.85 kohm, mirror VSD at VDSAT + 55 mV at ss_cold
xmpref_cascode pmirror_gate pcascode_gate pref_mid vdd sg13_lv_pmos w=640u l=0.5u ng=64 $ matches the output cascodes
xmpref_mirror pref_mid pmirror_gate vdd vdd sg13_lv_pmos w=640u l=0.5u ng=64 $ gm/ID 25 at 100 uA, VDSAT 0.09 V at ss_cold

* SOURCED OUTPUTS
xmlna_cascode ib_lna pcascode_gate lna_mid vdd sg13_lv_pmos w=2480u l=0.5u ng=248 $ 387.5 uA, low VDSAT for the 0.78 V lna replica node
xmlna_mirror lna_mid pmirror_gate vdd vdd sg13_lv_pmos w=2480u l=0.5u ng=248 $ 3.875 copies of the reference, centres the LNA at 4 mA
xmrfb_cascode ib_rfb pcascode_gate rfb_mid vdd sg13_lv_pmos w=640u l=0.5u ng=64 $ as the lna output
xmrfb_mirror rfb_mid pmirror_gate vdd vdd sg13_lv_pmos w=640u l=0.5u ng=64 $ copy of the reference
xmlob_cascode ib_lob pcascode_gate lob_mid vdd sg13_lv_pmos w=640u l=0.5u ng=64 $ as the lna output
xmlob_mirror lob_mid pmirror_gate vdd vdd sg13_lv_pmos w=640u l=0.5u ng=64 $ copy of the reference
xmmix_cascode ib_mix pcascode_gate mix_mid vdd sg13_lv_pmos w=640u l=0.5u ng=64 $ as the lna output
xmmix_mirror mix_mid pmirror_gate vdd vdd sg13_lv_pmos w=640u l=0.5u ng=64 $ copy of the reference

.ends bias
