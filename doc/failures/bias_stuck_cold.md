# Bias stuck at ss, -40 C with standard-threshold PMOS units

## What happened
While bl_bias was resized for the low-noise amplifier, a version with pfet_01v8 (standard threshold) as its
PMOS unit did not start at ss, 1.62 V, -40 C. After a 10 us supply ramp the reference current stayed at 0.07
uA, with the start-up leg on and vbp and vbn both held near 0.54 V (scratch transient of bl_bias loaded by a
k=2 bl_ota, not in the project).

## Cause
The start-up device joins vbp to vbn. Current can flow only if a PMOS gate-source voltage and an NMOS one fit
under the supply, and at ss, -40 C the standard-threshold PMOS needs about 1.0 V and the NMOS 0.7 V, more
than 1.62 V. The start-up then holds both lines at a middle level where neither device conducts.

## Fix
Every PMOS unit and cascode in bl_bias and bl_ota is pfet_01v8_lvt, as before. The same transient starts at
tt, ss_hot, ss_cold, ff_cold and at ss with the passives low at both temperature ends, from 1 us and 1 ms
ramps, and leaves the start node under 20 mV.
