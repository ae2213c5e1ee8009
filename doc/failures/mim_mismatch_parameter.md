# MIM mismatch scaled by a parameter the kit does not have

## What happened
Every capacitor of the network is written as unit instances, `w=U l=U m=N`, and carried `mf=N` so that the
kit's mismatch would be that of the whole capacitor rather than of one unit (copies made with m share one
random draw). The kit's capacitor model in libs.tech/combined names that parameter `mult`, not `mf`, and
ngspice ignores an unknown subcircuit parameter without a word. Every capacitor therefore drew the mismatch
of a single unit, about 3 to 17 times too much, in the ten-run mismatch set.

## Cause
The parameter name was taken from the kit's libs.ref model file, which uses `mf`; the combined library that
the simulations load uses `mult`. A scratch AC run showed the nominal capacitance right either way, so only
the mismatch runs were affected.

## Fix
The cells carry `mult=N`, and tests/test_cells_match_design.py checks it beside m. LVS of bl_sec1 still
matches. The ten-run mismatch set before the fix read -0.113 to +0.020 dB (clean-clone run of commit
11f9e0b), a pessimistic figure; the README and datasheet give the run after the fix.
