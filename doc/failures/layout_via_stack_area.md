# Metal3 pads of the array's via stacks under minimum area

## What happened
The same first DRC run reported 876 met3 minimum-area errors in KLayout (m3.6, 0.24 um^2) and 2,628
in Magic (met3.6), one for every via stack of the capacitor array.

## Cause
Each stack from an m4 plate stub down to its m2 track had an m3 landing of 0.38 x 0.38 um, which meets
the via enclosures but is only 0.14 um^2.

## Fix
The m3 landing is 0.5 x 0.5 um. The channel keepout was checked again against capm.11 (1.34 um from a
MIM to unrelated metal3): the landing edge stays 1.54 um from the nearest MIM.
