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
