Design failures
===============

Each entry is a failure met while building nemix, with its cause and the fix that went in.

Measurement and benches
-----------------------

- **The gm/ID sweep wrote one point per length.** ngspice keeps a device's operating-point
  values only for the last point of a DC sweep unless they are saved by name. The sweep now
  saves every ``@n.xm...[..]`` vector before the ``dc`` line.
- **The noise source resistor ran at 317 K.** ngspice 45 took ``temp=16.85`` on a resistor as an
  offset from 27 C, so the "290 K" source of the noise bench was really at 317 K and the 3 dB pad
  read 3.67 dB. The source resistor is now noiseless and the measurement adds the 290 K source
  noise itself, which is the definition of the noise figure. The pad test reads 3.49 dB.
- **The chain window fell short of its own settle.** 120 ns less 100 ns came out a hair under
  20 ns in floating point, and the measurement refused the run. The settle test now allows a
  relative error of 1e-6.
- **The stepped RF level did not parse.** A PWL list closed by a lone ``)`` on its own
  continuation line gave "unknown parameter (+)". The closing parenthesis now ends the last
  value line.

LNA
---

- **Replica gate tied to the top of the replica stack.** The M2 replica went into triode at
  1.32 V (VDS 0.06 V at ff_cold) and the LNA current spread from 4.07 to 4.42 mA. A tap on a
  single current path can't sit below the replica drain, and at 1.32 V the M1 drain is above its
  gate. A PMOS level shift now holds the replica cascode drain one VSG above the replica M1 drain.
- **NMOS level shift from vdd.** The first shift device needed its drain above the stack top and
  collapsed into triode. It was replaced by the PMOS.
- **Drain coil of 8 nH.** It resonated near 4.5 GHz, since the output node carries about 180 fF
  (the M2 drain and the balun input). The coil is now 23 nH.
- **Stability two-port DC-coupled at port 2.** The port pulled the LNA drain to 0 V. The bench
  couples port 2 through a large capacitor.
- **Stale noise plot.** After a second AC analysis, ``setplot noise1`` read the wrong plot and
  every corner showed the same noise figure. Each bench now writes its vectors right after the
  analysis that made them.
