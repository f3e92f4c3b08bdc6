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
     - -20.9
     - -19.4
     - -21.4
     - -17.6
     - -19.9
   * - lna
     - nf_db
     - at most 4 dB
     - 1.77
     - 2.37
     - 1.57
     - 2.32
     - 1.62
   * - lna
     - phase_margin_deg
     - at least 45 deg
     - 68.6
     - 64.8
     - 64.4
     - 60.6
     - 66.7
   * - lna
     - lna_started_ma
     - 3.6 to 4.4 mA
     - 3.72
     - 3.89
     - 3.74
     - 3.81
     - 3.84
   * - rf_balun
     - gain_imbalance_db
     - at most 1 dB
     - 0.732
     - 0.678
     - 0.787
     - 0.818
     - 0.654
   * - rf_balun
     - phase_error_deg
     - at most 6 deg
     - 0.233
     - 1.99
     - 0.398
     - 0.088
     - 1.92
   * - bias
     - rout_kohm
     - at least 100 kohm
     - 198 to 4.12e+03
     - 182 to 7.59e+03
     - 198 to 4.13e+03
     - 168 to 7.55e+03
     - 278 to 6.08e+03
   * - bias
     - reference_overshoot_pct
     - at most 20 %
     - 2.78 to 7.44
     - 4.81 to 5.72
     - 3.2 to 10.4
     - 6.13 to 6.9
     - 2.22 to 9.32
   * - all blocks
     - headroom_mv
     - at least 50 mV
     - 34.7 (missed)
     - -106 (missed)
     - 50.4
     - -28.2 (missed)
     - 1.76 (missed)
   * - all blocks
     - least margin at
     - 
     - xbias.xmlna_cascode
     - core mos d/s ib_mix xcore.xmixer_tail_copy, g ib_gate
     - xbias.xmlna_cascode
     - xbias.xmlna_cascode
     - core mos d/s ib_mix xcore.xmixer_tail_copy, g ib_gate
   * - chain
     - conv_gain_db
     - at least 15 dB
     - 17.4
     - 16.3
     - 22
     - 16.1
     - 22.6
   * - chain
     - lo_amplitude_mv
     - printed
     - 278
     - 267
     - 324
     - 259
     - 355
