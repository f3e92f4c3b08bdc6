Model records
=============

Written by ``tools/records.py`` (``make records``), outside CI, from the Verilog-A model with
the parameters of the last signoff run's model bench at each corner. Every figure here is the
model's.

.. list-table:: Conversion gain against IF (dB), -50 dBm RF, 0 dBm LO
   :header-rows: 1

   * - corner
     - 0.1 MHz
     - 0.3 MHz
     - 1 MHz
     - 3 MHz
     - 10 MHz
     - 20 MHz
   * - tt
     - 22.02
     - 22.02
     - 22.02
     - 22.02
     - 22.02
     - 22.02
   * - ss_hot
     - 18.81
     - 18.81
     - 18.81
     - 18.81
     - 18.81
     - 18.81
   * - ss_cold
     - 24.61
     - 24.61
     - 24.61
     - 24.61
     - 24.61
     - 24.61
   * - ff_cold
     - 24.31
     - 24.31
     - 24.31
     - 24.31
     - 24.31
     - 24.30
   * - ff_hot
     - 19.32
     - 19.32
     - 19.32
     - 19.32
     - 19.32
     - 19.31

.. list-table:: Compression and intercept (dBm of available RF power)
   :header-rows: 1

   * - corner
     - 1 dB compression
     - IIP3 from two tones at -40 dBm
     - IIP3 from two tones at -35 dBm
     - IIP3 from two tones at -30 dBm
   * - tt
     - -23.8
     - -14.1
     - -14.2
     - -14.4
   * - ss_hot
     - -22.6
     - -12.7
     - -12.7
     - -12.9
   * - ss_cold
     - -25.3
     - -15.4
     - -15.5
     - -15.8
   * - ff_cold
     - -24.6
     - -14.8
     - -14.9
     - -15.2
   * - ff_hot
     - -22.3
     - -12.4
     - -12.5
     - -12.6

IIP2 over 200 mismatch samples: not run. Each sample needs its own transistor run of
the core to give the model its second-order term, about 200 CPU-minutes a corner.
