.subckt nemix_core vdd vss rf lo_p lo_n if_p if_n ib_rfb ib_mix ib_bleed ib_gate vdd_sw vdd_if

xbalun vdd vss rf balun_p balun_n ib_rfb vdd_sw rf_balun
xmixer vdd vss mix_rf_p mix_rf_n mix_lo_p mix_lo_n if_p if_n ib_mix ib_bleed ib_gate vdd_sw vdd_if mixer

* RF COUPLING
xcrp balun_p mix_rf_p cap_cmim w=25u l=25u     $ 0.97 pF, the mixer gate takes about 85 fF
xcrn balun_n mix_rf_n cap_cmim w=25u l=25u     $ matches xcrp

* LO COUPLING
xclp lo_p mix_lo_p cap_cmim w=25u l=25u        $ 0.97 pF, keeps the LO loss under 1 dB
xcln lo_n mix_lo_n cap_cmim w=25u l=25u        $ matches xclp

.ends nemix_core
