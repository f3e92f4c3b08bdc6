* nemix_core as an extraction lists it: flat, one line a finger, inner nets with underscores
.subckt nemix_core vdd vss rf lo_p lo_n if_p if_n ib_rfb ib_mix ib_bleed ib_gate
X0 xmixer_drain_p mix_rf_p xmixer_tail vss sg13_lv_nmos w=6u l=0.13u
X1 xmixer_drain_n mix_rf_n xmixer_tail vss sg13_lv_nmos w=6u l=0.13u
X2 if_p mix_lo_p xmixer_drain_p vss sg13_lv_nmos w=4u l=0.13u
X3 xmixer_drain_p mix_lo_p if_p vss sg13_lv_nmos w=4u l=0.13u
X4 if_n mix_lo_n xmixer_drain_p vss sg13_lv_nmos w=4u l=0.13u
X5 if_n mix_lo_p xmixer_drain_n vss sg13_lv_nmos w=4u l=0.13u
X6 if_p mix_lo_n xmixer_drain_n vss sg13_lv_nmos w=4u l=0.13u
X7 xmixer_drain_p ib_bleed vdd vdd sg13_lv_pmos w=4.75u l=0.25u
X8 xmixer_drain_n ib_bleed vdd vdd sg13_lv_pmos w=4.75u l=0.25u
X9 vss vss vss vss sg13_lv_nmos w=4u l=0.13u
X10 mix_lo_p xmixer_lo_bias vss rhigh l=7u w=0.5u b=0
X11 if_p vdd vss rppd l=3.15u w=1u b=0
C0 xmixer_drain_p vss 1f
.ends nemix_core
