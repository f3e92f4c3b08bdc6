Crossings
=========

Written by ``tools/crossings.py`` (``make crossings``), which runs
``signoff sim tools/crossings.toml BENCH --corner CORNER --samples 0`` for each bench and crossing.
Run on 2026-12-24, on the extracted core with the LNA, LO balun and bias bank as schematics.

.. list-table::
   :header-rows: 1

   * - block
     - figure
     - limit
     - ss_cold_rbcs
     - ff_lowv_hot
     - ss_cold_cbcs
     - ss_hot_cbcs
     - ff_cold_cwcs
   * - lna
     - s11_db
     - at most -8 dB
     - -21.4
     - -19.6
     - -21.8
     - -17.7
     - -20.5
   * - lna
     - nf_db
     - at most 4 dB
     - 1.74
     - 2.34
     - 1.54
     - 2.3
     - 1.58
   * - lna
     - phase_margin_deg
     - at least 45 deg
     - 100
     - 97.7
     - 97.8
     - 95.2
     - 94.9
   * - lna
     - lna_started_ma
     - 3.6 to 4.4 mA
     - 3.91
     - 3.99
     - 3.94
     - 3.89
     - 4.07
   * - rf_balun
     - gain_imbalance_db
     - at most 1 dB
     - 0.817
     - 0.762
     - 0.883
     - 0.915
     - 0.74
   * - rf_balun
     - phase_error_deg
     - at most 6 deg
     - 0.334
     - 1.75
     - 0.157
     - 0.314
     - 1.44
   * - bias
     - rout_kohm
     - at least 100 kohm
     - 198 to 4.12e+03
     - 182 to 7.25e+03
     - 198 to 4.13e+03
     - 168 to 7.52e+03
     - 278 to 6.03e+03
   * - bias
     - reference_overshoot_pct
     - at most 20 %
     - 2.85 to 7.88
     - 5.03 to 5.94
     - 3.3 to 10.9
     - 6.52 to 7.24
     - 2.21 to 9.95
   * - all blocks
     - headroom_mv
     - at least 50 mV
     - 53
     - 54.7
     - 52.5
     - 53.9
     - 60.1
   * - all blocks
     - least margin at
     - 
     - xbias.xmbleed_mirror1
     - core mos d/s if_n xcore.xmixer_drain_p, g xcore.mix_lo_n
     - xbias.xmbleed_mirror1
     - xbias.xmrfb_cascode
     - xbias.xmpref_mirror
   * - mixer
     - phase_margin_deg
     - at least 45 deg
     - 101
     - 98.4
     - 104
     - 99.4
     - 100
   * - chain
     - conv_gain_db
     - at least 17 dB
     - 19.8
     - 18.5
     - 24.1
     - 18.4
     - 24.6
   * - chain
     - lo_amplitude_mv
     - printed
     - 233
     - 232
     - 261
     - 220
     - 296
