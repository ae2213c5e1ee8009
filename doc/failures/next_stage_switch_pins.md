# Next-stage switch wired with its gate on the plate

## What happened
The first phase-margin run of the whole filter stopped on the termination amplifier in p2: its loop gain was
0.64 at 1 kHz and flat, and its outputs sat at 66 mV. The other amplifiers, and the termination amplifier in
p1, were normal.

## Cause
In the new next stage of benches/fixture.spice the n-channel half of each sampling gate was written
`xsyp outp byp p1 0`, which puts its gate on the capacitor's bottom plate and its source on p1. Held in p2, it
conducted from y to the grounded p1 line and pulled about 100 uA out of each output.

## Fix
The device reads `xsyp outp p1 byp 0` (drain, gate, source, body), on both sides. The phase-margin bench
builds its DC paths from the flattened netlist, and a device list of every net on y in p2 showed the wrong
pin at once.
