Model IIP2 over mismatch samples
================================

Written by ``tools/records.py --iip2-runs`` (``make records-iip2``), outside CI. Each sample's
mixer block, a transistor run of the extracted core with the kit's mismatch, gives the model its
second-order term, and the model prints the two-tone IIP2 (tones 1 MHz apart at -30 dBm each).

.. list-table::
   :header-rows: 1

   * - corner
     - samples
     - IIP2 mean (dBm)
     - IIP2 sigma (dB)
     - IIP2 least (dBm)
     - samples at +30 dBm or more
     - second-order term, mean and sigma (mA/V^2)
   * - tt
     - 200
     - 23.7
     - 4.63
     - 16.4
     - 12
     - -0.2398 and 0.0909
