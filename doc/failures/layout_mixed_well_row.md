# PMOS switches drawn in an NMOS row

## What happened
The first full DRC run of the bl_sec1 layout (`signoff run signoff/bl_sec1.toml --only drc`) failed in the
row of CMFB switches: 4 nwell.2a in KLayout, and in Magic 12 nwell.2a, 144 diff/tap.9, 8 nwell.4 and
16 LU.3.

## Cause
The row list put the CMFB pfets (2/0.35) in the same row as the nfets. Every pfet brought its own small
n-well into a p-tap ring, with no n-tap and too close to the n-diffusion beside it.

## Fix
The pfets moved to the PMOS switch row. The layout script now stops with an error when a row mixes
nfets and pfets.
