Second-order term of the core
=============================

The model's IIP2 comes from the core's IF-referred second-order term a2. Until this record, the
model bench read a2 from the IF DC shift between two RF levels, 10 ns after the level step, while
the mixer's RF gate feeds (23 kohm into about 1.1 pF) settle with about 26 ns. The 200-sample
record of the model's IIP2 then gave a mean term of -0.24 mA/V^2, close to the nominal core's
own, so a systematic term set the mean IIP2 (23.7 dBm against the +30 dBm stretch row).

Method
------

The model bench now reads a2 from a beat. Two RF tones of 40 mV EMF each, at f_LO + 50 MHz and
f_LO + 60 MHz, drive the core from the bias bank and the LO balun with the LO running. Their
second-order product beats at 10 MHz at the IF. The run settles for 130 ns, five time constants
of the RF gate feeds, and reads the gates' two tones and the IF beat over the next 100 ns, which
holds whole periods of every tone and of the LO. a2 is the beat over G_high conj(G_low) times
one IF side's impedance at 10 MHz, signed by its real part. The IIP2 runs also print the old step
reading (step_second_order_ma_per_v2) beside it.

Separating the causes
---------------------

All runs at tt, on the design before the commutation change, with the beat deck of the model
bench (development runs, not kept). The extracted core is signoff's capacitance-only extraction
of that design.

.. list-table::
   :header-rows: 1

   * - core
     - LO drive
     - a2
   * - extracted
     - LO balun
     - -0.328 mA/V^2
   * - extracted
     - two sources in antiphase behind 118 ohm, 0.16 V each
     - -0.322 mA/V^2
   * - schematic
     - LO balun
     - -0.016 mA/V^2
   * - schematic
     - two sources in antiphase
     - -0.0006 mA/V^2
   * - extracted, net-to-ground capacitances of each p and n pair made equal
     - LO balun
     - -0.326 mA/V^2
   * - extracted, the 28 coupling capacitors between LO nets and RF-path nets removed
     - LO balun
     - -0.014 mA/V^2

The model bench's own run at tt (``signoff sim signoff/nemix.toml model --corner tt``) read
-0.33 mA/V^2 from the beat, against -0.24 mA/V^2 from the old step, so settling is not the
cause. The LO balun's output imbalance accounts for about 0.016 mA/V^2. What is left is LO that
the drawn core couples into the RF path: balun_p to mix_lo_p (5.1 fF, against 0.2 fF on the other
side), mix_lo_n to the balun's driven gate (4.3 fF) and mix_lo_n to mix_rf_n (2.0 fF). The
leaked LO at the RF pair and the wanted tones meet in its third-order term, and the product
f_LO + f_1 - f_2 is commutated to the beat frequency like a second-order term.

Fix
---

The channel keeps the LO nets on tracks of their own at its top, away from the RF-path nets, with
the wider space of the drain nets beside them (layout, section Channel).

With the LO lanes (``signoff sim signoff/nemix.toml model_iip2 --corner tt --samples 0``,
2026-12-24, before the switch and load change) the term at tt read -0.078 mA/V^2 from the beat
and -0.050 mA/V^2 from the step, and the model's IIP2 32.7 dBm.

After the switch and load change the nominal core reads -0.107 mA/V^2 at tt (development runs of
the beat deck on the extracted core). Removing the 20 remaining coupling capacitors between LO
and RF-path nets takes it to -0.039 mA/V^2, and the schematic core reads -0.034 mA/V^2. The
largest of those left is mix_lo_p to mix_rf_n, 1.8 fF against 0.6 fF on the mirror side. CI's
run on a clean clone of commit 0c13510 gives over its 20 samples at tt a mean of -0.122 mA/V^2
(sigma 0.063) from the beat and -0.092 mA/V^2 (sigma 0.088) from the step, and IIP2 from 22.0 to
46.6 dBm, mean 30.6 dBm, with 9 of 20 samples at +30 dBm or more. The 200-sample record
(``make records-iip2``) was not run again on this design: with the beat a sample costs about
200 CPU-s, about 11 CPU-hours for 200.

Attempts on the stretch row: the settled beat reading (no change of the term's mean), and the LO
nets on lanes of their own (the mean from -0.24 to -0.12 mA/V^2). The row stays on the pending
list.
