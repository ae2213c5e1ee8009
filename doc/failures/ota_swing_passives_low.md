# OTA swing at ss, 125 C with the passives low

## What happened
The design script allowed every state 0.9 V differential, but bl_ota held its gain only to about 0.7 V at
ss, 1.62 V, 125 C, and less with the passives low. There the constant-gm bias runs 73% above its typical
current (17.0 against 9.8 uA in the reference branch), because its current goes as 1/(mu R^2) and the
res_high_po sheet moves by -15% in the low corner. The sinks' saturation voltage grows from 0.16 V at typical to
0.26 V, and the fixed cascode gate bias of the first circuit, a single small diode for each line, ate the
rest of the headroom.

## Fix
- The cascode gates come from two-unit stacks: a diode at the OTA cascode's density over a long device in
  triode at the sinks' (or loads') length. The triode drop grows with the current and the fall in mobility, so
  the sinks keep 0.05 to 0.09 V and the PMOS loads about 0.08 V above their saturation voltage at every
  corner.
- The swing limit in the design script is what the new amplifier delivers there: 46.1 dB of incremental gain
  at 0.60 V differential at ss, 1.62 V, 125 C, passives low (58.1 dB at zero, 38.7 dB at 0.70 V), from a
  DC sweep of a k=1 bl_ota on its bl_bias with an ideal common-mode servo (scratch deck, not in the project).
- The states are scaled to 0.58 V differential, 0.3 dB under the limit so that the rounded capacitor set
  cannot cross it.

The lower state swing costs noise, because the termination amplifier's input capacitors for the states grow
as the states shrink; the capacitor sets were sized for it (see the noise note).
