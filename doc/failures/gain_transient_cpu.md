# Whole-filter transients too slow for CI

## What happened
With the termination amplifier resized and the wire loads from the drawn section, the clean-clone CI of
be0a1bf took 45.3 minutes and about 200 CPU-minutes on 8 cores. On a machine of two cores that is at least
100 of CI's 120 minutes, before any more of the core is drawn. The gain bench alone ran fourteen 119 us
transients (four corners and ten mismatch samples), read at 1,205 CPU-s at tt and 2,746 at ff_cold in the
CI of f7e5f88. This note first blamed bl_term's bare output node for a threefold slowdown.

## Cause
The threefold slowdown compared CPU seconds read inside a loaded CI with ones read alone. The same deck on
be0a1bf took 425 CPU-s at tt here, with a few other simulations beside it. The output node is not the
cause either: fifteen units of load there change the accepted points by 2 in 12,323 (design review,
"Review of the settled filter", R45).

The transient is expensive for three reasons, none of which a figure needs:
- 70% of its time is device evaluation, and 270 of its 630 MOSFETs are the extracted bl_sec1's parallel
  fingers, with 1,094 MIM unit capacitors beside them.
- clk_ref came through two kit inv_4 in the fixture. The edges of the 4 MHz reference that the divider
  ignores cost about a fifth of the time points.
- XSPICE lowers trtol for the whole circuit, and xtrtol=7 was chosen before the divider ran as logic.

The ten mismatch samples also ran the whole 119 us record, which only the 10 kHz tone needs.

## Fix
- bl_sec1 is simulated from signoff's extraction with its parallel devices merged, m=mult
  (doc/failures/merged_mismatch.md). 196 pfet and 74 nfet fingers become 64 instances, and 1,094 MIM units
  become 17.
- The long transients take clk_ref from a source with the inverters' edges (10 to 90% in 0.27 and 0.18 ns
  at tt, now printed by the clock bench), their delay and an output resistance of 500 Ohm. The clock bench
  keeps the inverters and the divider's transistor netlist.
- xtrtol=14 in the gain, passband, power and model transients. The thd bench keeps 7, because 14 moved its
  fifth harmonic by 1.1 dB and its fourth, near -100 dBc, by 11 dB at ss, -40 C. Its third, which sets the
  figure, moved by 0.02 dB at tt and 0.44 dB at ss, -40 C.
- The mismatch samples run the passband bench: the passband tones alone, 52.5 us, and a fit of 67 samples
  from 18 us.

## Checks
Each change was run at tt on the gain bench and compared with the same deck of be0a1bf at reltol=5e-4
(`python3 benches/compare_runs.py gain REFERENCE TRIAL`). The output change is the largest change of y at
the falls of p1e over y's largest value. Each line adds its change to the one above. The time points,
iterations and times are from `rusage all`. The CPU seconds were read with three to ten other simulations on
the machine's 8 cores, so the time points and iterations are the figures to compare.

| run | accepted / rejected points | iterations | load (s) | analysis (s) | output change |
|---|---|---|---|---|---|
| be0a1bf at reltol=5e-4 | 62,166 / 21,432 | 349,249 | 373.8 | 521.0 | reference |
| be0a1bf | 50,011 / 14,215 | 266,150 | 306.2 | 424.7 | 1.09e-4 |
| bl_sec1 merged | 50,011 / 14,215 | 266,147 | 122.0 | 184.2 | 1.06e-4 |
| clk_ref from a source | 50,389 / 11,681 | 219,207 | 109.1 | 159.3 | 0.67e-4 |
| xtrtol=14 | 41,374 / 6,382 | 169,944 | 88.9 | 129.3 | 0.67e-4 |

The merged netlist changes y by 3e-6 of its amplitude against the unmerged one. A first source for clk_ref
had the same edges but not the inverters' 0.48 ns of delay. It moved y by 4e-4, the phase of the tones
against the clock shifted by that time, and left the gains within 0.0001 dB of the run above.

Gain minus reference, dB, at 60, 120 and 240 kHz and the 10 kHz attenuation:

| run | 60 kHz | 120 kHz | 240 kHz | attenuation |
|---|---|---|---|---|
| be0a1bf at reltol=5e-4 | -0.02261 | -0.04200 | -0.05413 | 38.4114 |
| be0a1bf | -0.02314 | -0.04238 | -0.05453 | 38.4144 |
| bl_sec1 merged | -0.02314 | -0.04238 | -0.05453 | 38.4144 |
| clk_ref from a source | -0.02310 | -0.04233 | -0.05447 | 38.4141 |
| xtrtol=14 | -0.02294 | -0.04205 | -0.05419 | 38.4177 |

- The passband bench at tt with every change reads -0.0231, -0.0421 and -0.0541 dB, within 0.0002 dB of the
  gain bench's -0.0229, -0.0421 and -0.0542, in 57.8 CPU-s (18,112 accepted points).
- The gain bench at ff_cold with every change took 359 CPU-s (51,616 points, 521,320 iterations), with ten
  other simulations on the machine.
- The power bench at tt reads 2.4688 mW at xtrtol 7 and 14, in 44.3 and 35.4 CPU-s.
- The model bench at tt read shares of 1.476 and 1.478 on be0a1bf and 1.485 and 1.483 with every change,
  and model minus transistors of -0.0085, -0.0202 and -0.0260 dB before and -0.0089, -0.0204 and -0.0261 dB
  after. Its block simulations now run beside its transient, and it took 1:33 of wall time against 4:44.
- The clean-clone CI of c6ca44a, with all of this, took 600 s of wall time and 48.7 CPU-minutes on 8 cores
  (gain 129 CPU-s at tt and 330 at ff_cold, passband samples 45 to 66 s), and that of afecc93, with the same
  circuits and benches, 683 s and 56.9 CPU-minutes with the same figures.
