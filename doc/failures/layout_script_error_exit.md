# A failed layout script left the previous GDS in place

## What happened
A variable name clash stopped layout/bl_sec1.tcl half way, but Magic exited with status 0, and
`signoff run signoff/bl_sec1.toml --only drc,lvs` went on to pass DRC and LVS on the GDS of the previous
run.

## Cause
Magic reports an error in a script given on its command line and then exits normally. The script wrote
its GDS only at the end, so the old file stayed.

## Fix
The script deletes its GDS before drawing and runs its body under catch, so that an error exits with
status 1 and leaves no layout to check. A script with a deliberate unknown command exits 1 with no GDS.
