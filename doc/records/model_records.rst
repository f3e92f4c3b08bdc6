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
     - 19.93
     - 19.93
     - 19.93
     - 19.93
     - 19.93
     - 19.93
   * - ss_hot
     - 16.35
     - 16.35
     - 16.35
     - 16.35
     - 16.35
     - 16.35
   * - ss_cold
     - 22.53
     - 22.53
     - 22.53
     - 22.53
     - 22.53
     - 22.53
   * - ff_cold
     - 22.41
     - 22.41
     - 22.41
     - 22.41
     - 22.41
     - 22.40
   * - ff_hot
     - 17.04
     - 17.04
     - 17.04
     - 17.04
     - 17.04
     - 17.04

.. list-table:: Compression and intercept (dBm of available RF power)
   :header-rows: 1

   * - corner
     - 1 dB compression
     - IIP3 from two tones at -40 dBm
     - IIP3 from two tones at -35 dBm
     - IIP3 from two tones at -30 dBm
   * - tt
     - -22.6
     - -12.7
     - -12.7
     - -12.9
   * - ss_hot
     - -20.8
     - -11.1
     - -11.1
     - -11.2
   * - ss_cold
     - -23.8
     - -14.1
     - -14.2
     - -14.4
   * - ff_cold
     - -23.3
     - -13.5
     - -13.5
     - -13.8
   * - ff_hot
     - -20.6
     - -10.9
     - -10.9
     - -11.0

IIP2 over 200 mismatch samples: not run. Each sample needs its own transistor run of
the core to give the model its second-order term, about 200 CPU-minutes a corner.
