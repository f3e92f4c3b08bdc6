* nemix_core as the schematic holds it: the mixer a subcircuit of its own
.subckt mixer vdd vss rf_p rf_n lo_p lo_n if_p if_n ib_tail ib_bleed ib_gate
xm1 drain_p rf_p tail vss sg13_lv_nmos w=72u l=0.13u ng=12
xm2 drain_n rf_n tail vss sg13_lv_nmos w=72u l=0.13u ng=12
xmbp drain_p ib_bleed vdd vdd sg13_lv_pmos w=57u l=0.25u ng=12
xmbn drain_n ib_bleed vdd vdd sg13_lv_pmos w=57u l=0.25u ng=12
xrlop lo_bias lo_p vss rhigh w=0.5u l=7u
xs1 if_p lo_p drain_p vss sg13_lv_nmos w=64u l=0.13u
+ ng=16
xs2 if_n lo_n drain_p vss sg13_lv_nmos w=64u l=0.13u ng=16
xs3 if_n lo_p drain_n vss sg13_lv_nmos w=64u l=0.13u ng=16
xs4 if_p lo_n drain_n vss sg13_lv_nmos w=64u l=0.13u ng=16
.ends mixer
.subckt nemix_core vdd vss rf lo_p lo_n if_p if_n ib_rfb ib_mix ib_bleed ib_gate
xmixer vdd vss mix_rf_p mix_rf_n mix_lo_p mix_lo_n if_p if_n ib_mix ib_bleed ib_gate mixer
xclp lo_p mix_lo_p cap_cmim w=25u l=25u
.ends nemix_core
