# Planted start-up fault gave no figure

## What happened
With the planted fault tests/faults/startup_pullup_enable.patch, the start-up deck printed no figure at tt:
its settling check found vbp moving by 1.0 mV and vbnc by 1.0 mV between the two 50 us windows at the end.
A missing figure is no catch for a planted fault.

## Cause
A reference stuck at zero current drifts on junction leakage, about 1 to 2 mV in 50 us. The settling
tolerance on the bias lines was 1 mV.

## Fix
The tolerance on the bias lines is 5 mV, and 10 nA on the currents. With the fault the deck now prints a
reference current of 4.5e-5 uA at tt, 1.7e-6 uA at ss_cold and 2.3e-6 uA at ff_cold, which fails the 1 uA
row (at ss_hot leakage starts the reference anyway, 10.8 uA). Without it, every corner prints the same figures
as before the change.
