# Unequal wiring capacitance on the p and n sides of the array

## What happened
The first extraction of the section (`signoff extract signoff/bl_sec1.toml bl_sec1`) gave 304 fF from x1p
to VSS against 178 fF from x1n, and 157 fF from vgn to x1p against 172 fF from vgp to x1n. Cross terms
(vgp to x1p, vgn to x1n) were 41 and 42 fF once the first asymmetry was fixed.

## Cause
Tracks in every channel and the spines were in alphabetical order. x1p alone lay next to the VSS track,
and the vgp spine ran beside the x1n spine, later beside the x1p spine, over the full height of the cell.

## Fix
- Tracks are ordered p nets first and their n partners in reverse, and the order flips from one pair of
  rows to the next, so that each side has the same neighbours.
- Spines follow the same order, with the VSS spine between the array's bottom-plate and top-plate spines.

The same extraction then gave 179 and 179 fF to VSS, 133 and 133 fF from each virtual ground to its own
output, and 28 and 29 fF of cross terms. About 1.5 fF per unit lies between the plates of every unit. In
all, the integrating capacitor gains 4.7% (133 fF less the 28 fF cross term) and the input capacitors
about 6% (30 fF on cy, 20 fF on cx), so the integrator weights move by about 1.3%.
