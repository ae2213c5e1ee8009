# Merged extraction without mult

## What happened
To shorten the whole-filter transient, the drawn section's extraction was to be simulated with its parallel
fingers and unit capacitors merged. Magic's own merge (`ext2spice merge conservative` added to the commands
of layout/extract.tcl, in a scratch run on build/layout/bl_sec1.gds) writes the input pair as

    X38 foldn vgp tail tail sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.29 as=2.9 ps=20.58 w=10 l=0.5 M=32

with no `mult` on any of its 64 merged transistors (1,094 MIM units were left as they were), and names the
amplifier's inner nets foldn, tail and a_1952_n61999# where the schematic and the noise and model benches
have xota_foldn, xota_tail and xota_tails. The kit's subcircuits multiply a device by m alone and scale its
mismatch by 1/sqrt(l w mult), with mult=1 unless given, so each such instance would draw one finger's
threshold mismatch for all its fingers. A scratch ngspice run at tt_mm, 100 instances each of
pfet_01v8_lvt w=10 l=0.5, gave a Vth sigma of 5.14 mV for one finger, 4.95 mV for m=32 without mult and
0.95 mV for m=32 mult=32 (the kit's expression, 10.89 mV / sqrt(l w mult), gives 4.87 and 0.86 mV). Nothing
was simulated or signed off on Magic's merged netlist.

## Cause
m and mult are separate in the kit's combined models: m is ngspice's instance multiplier, and mult appears
only in the mismatch term (the same parameter as in mim_mismatch_parameter.md). Magic's merge writes M alone.
The nominal figures can't show it: a merged device without mult simulates the same except in mismatch runs.

## Fix
layout/merge_extracted.py merges signoff's own extraction (`signoff extract`, which keeps the schematic's
port order and net names) instead: transistors of one model, w and l with the same gate, body and pair of
drain/source nets in either orientation, and MIM units of one size between the same two nets, each group as
one instance with m=N mult=N. Turned fingers are aligned (ad/as and pd/ps swap with drain and source) and
the merged device carries the per-finger mean, so N times it is the group's total. The script stops on a line
it can't read, and on its own output if any kit device has m unlike mult or a group's fingers or junctions
do not add up. `make extracted` writes build/layout/bl_sec1_merged.spice, and bl_sec1's `extracted` key in
signoff/botladder.toml and signoff/bl_sec1.toml points at it. The noise and margin benches count m when they
sum the amplifier's widths and fail on an extracted transistor whose mult is not its m.

On the drawn section at tt: 196 pfet fingers became 28 instances, 74 nfet 36 and 1,094 MIM units 17; the 670
wiring capacitors pass unchanged. `signoff run signoff/bl_sec1.toml` passes with the merged netlist
(netgen matches it to the schematic; pm_sec1_extracted 87.08 deg worst, at ff_cold). The pm, noise and
ota_margin benches at tt print the same figures, to the last digit, on the merged and the unmerged netlist
(sec1 DM/CM 87.35/87.6 deg, noise 231.8 uVrms, sec1 tail 79.3 uA). The gain transient at tt with no mismatch
samples took 184.2 CPU-s on the merged netlist (50,011 accepted and 14,215 rejected time points, 266,147
iterations, 122.0 s of matrix load; gain minus reference -0.0231, -0.0424 and -0.0545 dB at 60, 120 and
240 kHz, 38.414 dB attenuation at 10 kHz), with other simulations running beside it. The fixed-seed mismatch runs draw once per
merged device instead of once per finger, so they keep their statistics but not their samples.

## Mismatch spread, merged against unmerged
The passband bench at tt, with the other changes of doc/failures/gain_transient_cpu.md, was run with
fixed-seed mismatch on the merged netlist and on signoff's unmerged extraction (`signoff sim
signoff/botladder.toml passband --corner tt --samples N`, the second with bl_sec1's extracted key taken out
of a copy). A seed draws different values in the two netlists, because they hold different devices, so
only the spread can be compared. Standard deviation of the gain minus reference, dB:

| seeds | netlist | 60 kHz | 120 kHz | 240 kHz |
|---|---|---|---|---|
| 1 to 10 | merged | 0.0020 | 0.0022 | 0.0023 |
| 1 to 10 | unmerged | 0.0009 | 0.0019 | 0.0022 |
| 1 to 30 | merged | 0.0029 | 0.0030 | 0.0032 |
| 1 to 30 | unmerged | 0.0028 | 0.0030 | 0.0032 |

Ten seeds left the 60 kHz spreads a factor of two apart, so twenty more were run. Over thirty seeds the
spreads agree to 0.0001 dB and the means to 0.0003 dB (-0.0239, -0.0428 and -0.0549 dB merged).
