.subckt bias vdd vss iref ib_lna ib_rfb ib_lob ib_mix ib_bleed ib_gate en vdd_sw vdd_if ib_mix_q ib_bleed_q ib_gate_q ib_div_lev ib_div_tail

* NMOS REFERENCE
* A source follower from the reference node drives the mirror gates, so the reference cascode
* keeps its VDS whatever the threshold. A diode-connected reference would need the mirror VGS to
* span two VDSATs plus margins, which the low threshold at ff_hot does not give. The follower's
* VGS sets the iref pin's level, and a reference source on vdd needs room under it: a 1 um
* follower put iref at 1.16 V at ss_cold, above the 1.08 V supply.
xmref_cascode iref ncascode_gate ref_mid vss sg13_lv_nmos w=100u l=0.5u ng=10 $ matches the output cascodes
xmref_mirror ref_mid nmirror_gate vss vss sg13_lv_nmos w=100u l=0.5u ng=10 $ gm/ID 21 at 100 uA
xmref_follower vdd iref nmirror_gate vss sg13_lv_nmos w=10u l=0.13u ng=1 $ near threshold, iref 0.15 V under vdd at ss_cold
xrref_follower nmirror_gate vss vss rhigh w=0.5u l=2.2u $ 7.3 kohm, about 40 uA
xcref iref vss cap_cmim w=140u l=140u $ 29 pF, dominant pole of the reference loop

* NMOS CASCODE LEVEL
* A narrow diode at the reference current sits one VDSAT plus a margin above the cascode VGS and
* follows VDSAT over the corners.
xmncascode_bias ncascode_gate ncascode_gate vss vss sg13_lv_nmos w=7u l=0.5u ng=1 $ mirrors keep 55 to 90 mV
xmncascode_feed ncascode_gate pmirror_gate vdd vdd sg13_lv_pmos w=640u l=0.5u ng=64 $ plain copy, it only sets a level
* The NMOS cascodes take their level from the PMOS side and the PMOS side its current from the
* NMOS side, so the bank has a state with no current. This resistor lifts the cascode level out
* of it and adds a few percent to the level diode's current.
xrncascode_start vdd_sw ncascode_gate vss rhigh w=0.5u l=150u $ 500 kohm

* SUNK OUTPUTS
* Four copies for the mixer's bleed diode, whose area sets the spread of the bleed ratio
xmbleed_cascode1 bleed_top ncascode_gate bleed_mid1 vss sg13_lv_nmos w=100u l=0.5u ng=10
xmbleed_mirror1 bleed_mid1 nmirror_gate vss vss sg13_lv_nmos w=100u l=0.5u ng=10
xmbleed_cascode2 bleed_top ncascode_gate bleed_mid2 vss sg13_lv_nmos w=100u l=0.5u ng=10
xmbleed_mirror2 bleed_mid2 nmirror_gate vss vss sg13_lv_nmos w=100u l=0.5u ng=10
xmbleed_cascode3 bleed_top ncascode_gate bleed_mid3 vss sg13_lv_nmos w=100u l=0.5u ng=10
xmbleed_mirror3 bleed_mid3 nmirror_gate vss vss sg13_lv_nmos w=100u l=0.5u ng=10
xmbleed_cascode4 bleed_top ncascode_gate bleed_mid4 vss sg13_lv_nmos w=100u l=0.5u ng=10
xmbleed_mirror4 bleed_mid4 nmirror_gate vss vss sg13_lv_nmos w=100u l=0.5u ng=10
* The same for the Q mixer
xmbleed_q_cascode1 bleed_q_top ncascode_gate bleed_q_mid1 vss sg13_lv_nmos w=100u l=0.5u ng=10
xmbleed_q_mirror1 bleed_q_mid1 nmirror_gate vss vss sg13_lv_nmos w=100u l=0.5u ng=10
xmbleed_q_cascode2 bleed_q_top ncascode_gate bleed_q_mid2 vss sg13_lv_nmos w=100u l=0.5u ng=10
xmbleed_q_mirror2 bleed_q_mid2 nmirror_gate vss vss sg13_lv_nmos w=100u l=0.5u ng=10
xmbleed_q_cascode3 bleed_q_top ncascode_gate bleed_q_mid3 vss sg13_lv_nmos w=100u l=0.5u ng=10
xmbleed_q_mirror3 bleed_q_mid3 nmirror_gate vss vss sg13_lv_nmos w=100u l=0.5u ng=10
xmbleed_q_cascode4 bleed_q_top ncascode_gate bleed_q_mid4 vss sg13_lv_nmos w=100u l=0.5u ng=10
xmbleed_q_mirror4 bleed_q_mid4 nmirror_gate vss vss sg13_lv_nmos w=100u l=0.5u ng=10
xmfeed_cascode feed_top ncascode_gate feed_mid vss sg13_lv_nmos w=120u l=0.5u ng=12 $ 120 uA feeding the PMOS side
xmfeed_mirror feed_mid nmirror_gate vss vss sg13_lv_nmos w=120u l=0.5u ng=12 $ 1.2 copies of the reference

* PMOS REFERENCE
* The mirror gates sit one resistor drop above the reference cascode's drain, and the drop takes
* a current of its own from a fifth-size copy. The cascode then keeps its VSD when hot, and the
* feed sinks 120 uA to leave 100 uA in the reference. A PMOS follower would need 0.47 V or more
* of VSG at ss_cold and leave the feed no room.
xmpref_cascode pref_top pcascode_gate pref_mid vdd sg13_lv_pmos w=640u l=0.5u ng=64 $ matches the output cascodes
xmpref_mirror pref_mid pmirror_gate vdd vdd sg13_lv_pmos w=640u l=0.5u ng=64 $ gm/ID 25 at 100 uA
xmpshift_source pmirror_gate pmirror_gate vdd vdd sg13_lv_pmos w=128u l=0.5u ng=16 $ 20 uA through the shift
xrpshift pmirror_gate pref_top vss rppd w=0.5u l=19u $ 10 kohm, 0.2 V
xcpref pref_top vss cap_cmim w=140u l=140u $ 29 pF, dominant pole of the reference loop

* PMOS CASCODE LEVEL
xmpcascode_bias pcascode_gate pcascode_gate vdd vdd sg13_lv_pmos w=28u l=0.5u ng=4 $ mirrors keep about 55 mV
xmpcascode_cascode pcascode_top ncascode_gate pcascode_mid vss sg13_lv_nmos w=100u l=0.5u ng=10 $ sunk copy of the reference
xmpcascode_mirror pcascode_mid nmirror_gate vss vss sg13_lv_nmos w=100u l=0.5u ng=10 $ copy of the reference

* SOURCED OUTPUTS
* The LNA feed has no cascode. Its node, the top of the LNA's replica stack, hangs from vdd by the
* M2 replica's VGS less a PMOS VSG and leaves 0.30 V at ss_hot, less than two VSDSATs and their
* margins. The replica loop holds that node at a few hundred ohms, so the copy's 19 kohm barely
* moves the current, and the node does not move with vdd.
xmlna_mirror ib_lna pmirror_gate vdd vdd sg13_lv_pmos w=2480u l=0.5u ng=248 $ 3.875 copies of the reference, centres the LNA at 4 mA
xmrfb_cascode ib_rfb pcascode_gate rfb_mid vdd sg13_lv_pmos w=640u l=0.5u ng=64 $ matches the reference pair
xmrfb_mirror rfb_mid pmirror_gate vdd vdd sg13_lv_pmos w=640u l=0.5u ng=64 $ copy of the reference
xmlob_cascode ib_lob pcascode_gate lob_mid vdd sg13_lv_pmos w=640u l=0.5u ng=64 $ matches the reference pair
xmlob_mirror lob_mid pmirror_gate vdd vdd sg13_lv_pmos w=640u l=0.5u ng=64 $ copy of the reference
* Four copies for the mixer's tail diode, whose area sets the spread of the bleed ratio
xmmix_cascode1 ib_mix pcascode_gate mix_mid1 vdd sg13_lv_pmos w=640u l=0.5u ng=64
xmmix_mirror1 mix_mid1 pmirror_gate vdd vdd sg13_lv_pmos w=640u l=0.5u ng=64
xmmix_cascode2 ib_mix pcascode_gate mix_mid2 vdd sg13_lv_pmos w=640u l=0.5u ng=64
xmmix_mirror2 mix_mid2 pmirror_gate vdd vdd sg13_lv_pmos w=640u l=0.5u ng=64
xmmix_cascode3 ib_mix pcascode_gate mix_mid3 vdd sg13_lv_pmos w=640u l=0.5u ng=64
xmmix_mirror3 mix_mid3 pmirror_gate vdd vdd sg13_lv_pmos w=640u l=0.5u ng=64
xmmix_cascode4 ib_mix pcascode_gate mix_mid4 vdd sg13_lv_pmos w=640u l=0.5u ng=64
xmmix_mirror4 mix_mid4 pmirror_gate vdd vdd sg13_lv_pmos w=640u l=0.5u ng=64
* The same for the Q mixer
xmmix_q_cascode1 ib_mix_q pcascode_gate mix_q_mid1 vdd sg13_lv_pmos w=640u l=0.5u ng=64
xmmix_q_mirror1 mix_q_mid1 pmirror_gate vdd vdd sg13_lv_pmos w=640u l=0.5u ng=64
xmmix_q_cascode2 ib_mix_q pcascode_gate mix_q_mid2 vdd sg13_lv_pmos w=640u l=0.5u ng=64
xmmix_q_mirror2 mix_q_mid2 pmirror_gate vdd vdd sg13_lv_pmos w=640u l=0.5u ng=64
xmmix_q_cascode3 ib_mix_q pcascode_gate mix_q_mid3 vdd sg13_lv_pmos w=640u l=0.5u ng=64
xmmix_q_mirror3 mix_q_mid3 pmirror_gate vdd vdd sg13_lv_pmos w=640u l=0.5u ng=64
xmmix_q_cascode4 ib_mix_q pcascode_gate mix_q_mid4 vdd sg13_lv_pmos w=640u l=0.5u ng=64
xmmix_q_mirror4 mix_q_mid4 pmirror_gate vdd vdd sg13_lv_pmos w=640u l=0.5u ng=64

xmgate_source ib_gate pmirror_gate vdd vdd sg13_lv_pmos w=640u l=0.5u ng=64 $ no cascode, the mixer gate level sits 0.86 V up at ss_cold
xmgate_q_source ib_gate_q pmirror_gate vdd vdd sg13_lv_pmos w=640u l=0.5u ng=64 $ as xmgate_source

* Divider lines
xmdiv_lev_cascode ib_div_lev pcascode_gate div_lev_mid vdd sg13_lv_pmos w=640u l=0.5u ng=64 $ clock gate level diode
xmdiv_lev_mirror div_lev_mid pmirror_gate vdd vdd sg13_lv_pmos w=640u l=0.5u ng=64
xmdiv_tail_cascode ib_div_tail pcascode_gate div_tail_mid vdd sg13_lv_pmos w=640u l=0.5u ng=64 $ tail mirror diode
xmdiv_tail_mirror div_tail_mid pmirror_gate vdd vdd sg13_lv_pmos w=640u l=0.5u ng=64

* POWER-DOWN
* en high runs the chain. With en low every block's current stops and no gate floats.
xminv_n en_b en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ drives about 1 pF of switch gates in a few ns
xminv_p en_b en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* Switched rails
* vdd_sw tops every resistive level feed (the LO balun's gate level, the mixer's LO gate divider,
* the RF balun's gate feeds and the start resistor above). vdd_if carries the mixer's loads, whose
* outputs would otherwise sit at vdd with en low and feed the next stage's 10 kohm.
xsw_feed vdd_sw en_b vdd vdd sg13_lv_pmos w=80u l=0.13u ng=8 $ triode, 1 mV at the level feeds' 75 uA at ff_hot
xsw_if vdd_if en_b vdd vdd sg13_lv_pmos w=640u l=0.13u ng=64 $ 4.5 ohm at ss_hot, 5 mV of the loads' 1.1 mA in common mode
xpull_rail vdd_sw en_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ holds the opened rail against xsw_feed's leakage

* Pulls to the off rails
* An off mirror still leaks into a block's diode, which then stands a few hundred mV up, so the
* output lines are pulled as well as the bank's own gates. The pulls only hold nodes against
* leakage.
xpull_iref iref en_b vss vss sg13_lv_nmos w=10u l=0.13u ng=1 $ sinks a reference left on at a few mV
xpull_nmirror nmirror_gate en_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xpull_ncascode ncascode_gate en_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xpull_pmirror pmirror_gate en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xpull_pcascode pcascode_gate en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xpull_lna ib_lna en_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xpull_rfb ib_rfb en_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xpull_lob ib_lob en_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xpull_mix ib_mix en_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xpull_gate ib_gate en_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xpull_bleed ib_bleed en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xpull_mix_q ib_mix_q en_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xpull_gate_q ib_gate_q en_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xpull_bleed_q ib_bleed_q en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xpull_div_lev ib_div_lev en_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xpull_div_tail ib_div_tail en_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* Series switches
* The l = 0.5 um NMOS copies leak about 7 uA/mm as an off stack at ff_hot. Where an off copy's
* drain would sit at vdd, a switch opens its path. Their sources sit 0.36 to 0.39 V up at ss, so
* they are wide for their current.
xsw_bleed ib_bleed en bleed_top vss sg13_lv_nmos w=160u l=0.13u ng=16 $ 9 to 12 mV at 400 uA, of 145 mV over the cascodes
xsw_bleed_q ib_bleed_q en bleed_q_top vss sg13_lv_nmos w=160u l=0.13u ng=16 $ as xsw_bleed
xsw_pref pref_top en feed_top vss sg13_lv_nmos w=60u l=0.13u ng=6 $ 24 mV at 120 uA at ss_hot, of 160 mV
xsw_pcascode pcascode_gate en pcascode_top vss sg13_lv_nmos w=60u l=0.13u ng=6 $ 11 mV at 100 uA at ss_hot, of 205 mV

.ends bias
