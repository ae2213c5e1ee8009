# Whole-filter transient three times slower

## What happened
With the termination amplifier resized (k=3.5, one unit of output load of its own, a 1000 um L=0.35 input
pair, wider p1 switches) and the wire loads from the drawn section, one gain transient took 1,205 CPU
seconds at tt, 1,163 at ss_hot and 2,746 at ff_cold in the CI run of f7e5f88, against 387, 411 and 1,061 s
on e350f82. The gain bench's ten mismatch runs and four corners made that CI run 5,073 s long, against an
aim of 35 minutes. The gain bench's time-out was raised from 30 to 60 minutes and the thd bench's from 20 to
45 so that ff_cold finishes.

## Cause
Not confirmed. The likely one is the termination amplifier's output node, which now carries about 70 fF
of its own instead of 4 pF and meets the rest of its load only through switches, so the solver takes short
steps after every clock edge.

## Fix
None yet. To try first: 10 to 20 units of output load on bl_term, checked on the held-p1 step bench at
ss, -40 C, where the 50 mV step now leaves 0.484% against the 0.5% row.
