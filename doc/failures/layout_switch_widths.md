# Switches drawn at the width of the first device in their group

## What happened
After the device rows were regrouped, LVS (`signoff run signoff/bl_sec1.toml --only lvs`) reported the
section switches too small, for example xsyp/X1 at W=1 in the layout against W=3 in the schematic and
xtyp/X1 at W=1 against 1.5.

## Cause
In a group drawn at whole-device width, the script took the finger width of the group's first device
(a 1 um CMFB switch) for every device of the group.

## Fix
Each unit takes its own device's width when the group's finger width is 0. LVS then matched 72 devices
and 24 ports.
