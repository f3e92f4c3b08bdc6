Divider start
=============

The divider's latch loop has a balanced state, and a noiseless transient that starts from the
operating point with everything on never leaves it. The signoff benches therefore start the loop
with a 100 ps pulse into the master's outputs. This record shows the loop starting by itself and
what it does with lo2_in absent. It was run with ``signoff sim signoff/nemix.toml divider_start``
on 2026-12-25 on commit 461ed25, at the five corners without mismatch and at tt and ff_cold with
two mismatch samples each (``--samples 2``). The LO balun is extracted and the divider is the
schematic, with ideal 100 uA lines as in the divider bench and the tail switches on. The deck has
no start pulse and no initial condition.

Runs
----

- Lines rising: the bank's three lines rise from 0 to 100 uA between 10 and 60 ns with lo2_in at
  0 dBm and 4.9 GHz. The bank wakes behind en over 1 to 2 us in the power_down bench, so this is
  a faster rise than the chip sees.
- Supply rising: vdd and the three lines rise together from 0 over 100 ns, lo2_in running.
- lo2_in absent: the lines step on within 1 ns with no LO, and the run lasts 80 ns.

The first two read the time from which each I and Q line holds 200 mV or more at f_LO in every
window of four periods up to the end of the run, the later of the two lines. The third reads the
I line's swing and rate over its last 5 ns.

.. list-table::
   :header-rows: 1

   * - Run
     - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - lines rising
     - divides from (ns)
     - 58.8
     - 66.9
     - 59.2
     - 52.7
     - 60.8
   * - supply rising
     - divides from (ns)
     - 91.4
     - 115.9
     - 90.2
     - 79.2
     - 91.4
   * - lo2_in absent
     - swing at the I quad's gates (mV)
     - 0.19
     - 0
     - 237
     - 307
     - 0
   * - lo2_in absent
     - rate (GHz)
     - static
     - static
     - 2.16
     - 2.09
     - static

.. list-table::
   :header-rows: 1

   * - Mismatch sample
     - lines rising, divides from (ns)
     - supply rising, divides from (ns)
     - lo2_in absent, swing (mV) and rate (GHz)
   * - tt, sample 1
     - 58.0
     - 89.4
     - 146 at 2.38
   * - tt, sample 2
     - 57.1
     - 89.0
     - 0.03, static
   * - ff_cold, sample 1
     - 51.4
     - 78.4
     - 322 at 2.03
   * - ff_cold, sample 2
     - 51.4
     - 78.4
     - 297 at 2.19

Findings
--------

- The loop leaves its balanced state by itself at every corner and in every sample run. With
  the lines rising it divides within 7 ns of their reaching 100 uA, and with the supply it
  divides within 16 ns of the end of the ramp. The clock's own start breaks the symmetry, so no
  mismatch is needed for it. No latch stalled.
- With lo2_in absent the loop free-runs near f_LO (2.03 to 2.38 GHz) at the cold corners and in
  one of the two samples at tt, and sits static at the hot corners. A free-running divider puts
  an LO of its own rate on the quads, which matters only if the receiver is left on without its
  LO. A free-running rate of 2.03 to 2.38 GHz puts the divider's most sensitive input at 4.1 to
  4.8 GHz, just under the clock range of 4.8 to 5.0 GHz.
- The runs at tt, ss_hot and ff_hot without mismatch stayed static over 80 ns; a longer run or
  noise may still start an oscillation there, which was not run.
