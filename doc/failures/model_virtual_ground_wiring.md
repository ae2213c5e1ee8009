# Error model reads a negative virtual-ground capacitance once the wire loads are in

## What happened
With the wire loads of bl_term, bl_sec2 and bl_sec3 taken from the drawn section's extraction, the model
bench stopped at tt: sec2's loop gains (52.6 dB while it integrates, 53.6 dB while it holds) gave an
open-loop gain of 53.4 dB and -42 fF at its virtual ground (`signoff sim signoff/botladder.toml model
--corner tt` on commit 359496b).

## Cause
The model took one capacitance at each virtual ground for both phases. The new wire loads put up to a few
hundred fF on the top plates of the switched input capacitors, and those plates meet the virtual ground
only in one phase: 173 fF joins sec2's node only in p2, 2.9 pF joins the termination's only in p1. Two loop
gains then cannot be fitted with one capacitance.

## Fix
The bench reads, for each amplifier, the capacitance that meets its virtual ground in p1 only and in p2
only from the netlists it simulates, less the network's own capacitors there, and the model carries it
apart from the capacitance that stays on the node. The same run on commit 489f2a5 reads 2.9, 2.6, 1.4 and
1.4 pF at the four virtual grounds at tt and runs at every corner. At ff_cold the bench needs more than
its 20 minutes, so it now has 40.
