# Error model gives half as much again as the transistors

## What happened
The model bench prints the share of the transistors' deviation from the reference that the error model
gives (share_120k and share_240k), held to 0.8 to 1.2 at tt by rows of the project's own configuration. On
the settled design the CI run of f7e5f88 read 1.476 and 1.478, and the corner runs 1.40 and 1.48 at ss_hot
and 2.40 and 2.25 at ss, -40 C.

## Cause
The settled filter deviates by only -0.023, -0.042 and -0.054 dB at tt, so the share divides a model error
of 0.02 to 0.03 dB by a deviation of the same order. The model's deviation (-0.032, -0.063 and -0.081 dB)
is nearly all its finite-gain and virtual-ground term, which takes each amplifier's open-loop gain and
virtual-ground capacitance from its two held-phase DC loop gains. That term reads about half as much
again as the transistors show, and we have not found why. The held-phase loop gain at 1 kHz may not be the
gain the switched amplifier has at its sampling edge, where its output sits at a different point of its
swing.

## Attempts
- The charge-shared start of y and the measured held-p1 step in place of one pole, on the design with the
  new wire loads before the termination amplifier was resized (commit 489f2a5): 0.94 and 1.20 at tt, when
  the transistors deviated by -0.23 and -0.28 dB and the settling of y was most of it.
- The wiring that meets a virtual ground in one phase only kept apart from the capacitance that stays on
  the node (doc/failures/model_virtual_ground_wiring.md), on the settled design: 1.48 and 1.48 at tt.

Two attempts are recorded, not three.

## Fix
None yet. The rows stay open in signoff/pending with their figures.
