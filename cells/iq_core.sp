.subckt nemix_iq_core vdd vss rf lo_i_p lo_i_n lo_q_p lo_q_n if_i_p if_i_n if_q_p if_q_n ib_rfb ib_mix ib_bleed ib_gate ib_mix_q ib_bleed_q ib_gate_q vdd_sw vdd_if

* GAIN BUDGET AT SS_HOT
* Each channel against the single chain, both on schematics (signoff sim of chain and iq_chain
* at ss_hot, the LO balun extracted in iq_chain only):
*   single chain                                21.6 dB, 6.0 mV at the RF gates, LO 252 mV
*   second RF pair and 60 fF of wire a side     -1.8 dB, 4.8 mV at the RF gates
*   divider LO at the quads (253 to 256 mV)     about 0 dB
*   I/Q chain                                   19.7 dB (I), 19.6 dB (Q)
* The drawn single core reads 18.6 dB at ss_hot, 3.0 dB under its schematic. A drawn I/Q core
* that lost as much would read about 16.6 dB. No drawn I/Q core has been run.

xbalun vdd vss rf balun_p balun_n ib_rfb vdd_sw rf_balun

* I MIXER
xmix_i vdd vss mix_i_rf_p mix_i_rf_n mix_i_lo_p mix_i_lo_n if_i_p if_i_n ib_mix ib_bleed ib_gate vdd_sw vdd_if mixer
xcrp_i balun_p mix_i_rf_p cap_cmim w=25u l=25u $ as in the single core
xcrn_i balun_n mix_i_rf_n cap_cmim w=25u l=25u
xclp_i lo_i_p mix_i_lo_p cap_cmim w=25u l=25u
xcln_i lo_i_n mix_i_lo_n cap_cmim w=25u l=25u

* Q MIXER
xmix_q vdd vss mix_q_rf_p mix_q_rf_n mix_q_lo_p mix_q_lo_n if_q_p if_q_n ib_mix_q ib_bleed_q ib_gate_q vdd_sw vdd_if mixer
xcrp_q balun_p mix_q_rf_p cap_cmim w=25u l=25u
xcrn_q balun_n mix_q_rf_n cap_cmim w=25u l=25u
xclp_q lo_q_p mix_q_lo_p cap_cmim w=25u l=25u
xcln_q lo_q_n mix_q_lo_n cap_cmim w=25u l=25u

* ESTIMATED WIRE LOADS
xwire_rf_i_p balun_p vss cparasitic c=20f $ RF balun to the I mixer
xwire_rf_i_n balun_n vss cparasitic c=20f
xwire_rf_q_p balun_p vss cparasitic c=40f $ RF balun to the Q mixer, the longer run
xwire_rf_q_n balun_n vss cparasitic c=40f
xwire_lo_i_p lo_i_p vss cparasitic c=20f  $ LO ports to the quads
xwire_lo_i_n lo_i_n vss cparasitic c=20f
xwire_lo_q_p lo_q_p vss cparasitic c=20f
xwire_lo_q_n lo_q_n vss cparasitic c=20f

.ends nemix_iq_core
