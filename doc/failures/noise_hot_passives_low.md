# Output noise over the limit at 125 C with the passives low

## What happened
The noise row was closed at ss_hot, where slow transistors carry the high capacitor corner, with 284.6
uVrms against the specification's 300. At 125 C with nominal or low capacitance the same circuit was at or
over the limit. The noise bench also took kT/C from the design's nominal capacitors at every corner, which
understated it by a tenth in rms at the low capacitor corner (the 2.85 um cap_mim_m3_1 unit is 15.02 fF
there, 18.00 fF nominal and 21.36 fF high).

The bench now reads each unit's capacitance from the kit's model at the corner, and signoff/noise_hot.toml
holds the estimate to 300 uVrms at the three loudest corners that the ranges allow at 125 C. On commit
b76c7c2, before the fix (`signoff run signoff/noise_hot.toml`):

| corner | estimate (uVrms) | kT/C / OTAs (uVrms) | termination amplifier at y (uVrms) |
|---|---|---|---|
| ss, 1.62 V, 125 C, passives low | 326.3 | 182.9 / 270.3 | 251.5 |
| ff, 1.62 V, 125 C, passives low | 299.8 | 182.9 / 237.6 | 215.8 |
| tt, 1.62 V, 125 C | 285.8 | 167.1 / 231.9 | 212.3 |

## Cause
Both parts of the estimate scale as one over the square root of the capacitance, and the capacitor sets were
sized for 170 uVrms of kT/C at nominal capacitance. The termination amplifier's share was the one to cut.
Split by device (its .noise output in the p1 bench deck at ss, 1.62 V, 125 C, passives low, scratch run),
the amplifier read 225.8 uVrms at its output. 45.8% of that power came from the NMOS and PMOS cascodes, and
98% of the cascodes' part lay above 100 MHz. Its sinks, CMFB sinks included, gave 31%, its PMOS loads 12% and
its input pair 11%. The termination amplifier had given up its output load for settling (failure note
"Termination amplifier too slow for the sampling edge"), so behind the switches of the network its output
node was nearly bare, and the cascodes' channel noise reached y almost whole from about 100 MHz to beyond
1 GHz.

## Attempts
Noise figures are the termination amplifier at its output at ss, 1.62 V, 125 C, passives low, and step
figures the 50 mV held-p1 step at ss, -40 C (limit 0.5%). The first three were scratch runs on copies of the
cells. The last one was run with the wire loads regenerated for the new load.

1. Cascodes at L=0.5 with the same W/L, which moves the folding node's pole up: 225.6 uVrms. The band above
   100 MHz is set by the output node, not by the folding node.
2. Sinks and CMFB sinks twice as wide over 300 Ohm of degeneration (a SPICE resistor with its thermal
   noise): 229.7 uVrms. Their in-band noise fell, but the wider drains added noise above 100 MHz.
3. An output load alone: 55 units gave 186.8 uVrms, but 14 units already moved the step from 0.484% to
   0.512%, and 28 units to 0.543%. The loop had no speed to spare.
4. The sinks moved from 1.25 to 1.1 and 1.075 times the tail at the same 200 uA per k (the tail gains 14% and
   16%), with that speed spent on output load:

| sink ratio, load units | step at ss, -40 C (%) | termination amplifier at y (uVrms) | estimate, ss, 125 C, passives low (uVrms) |
|---|---|---|---|
| 1.25, 1 (before) | 0.484 | 251.5 | 326.3 |
| 1.1, 40 | 0.440 | 193.2 | 283.8 |
| 1.075, 55 | 0.447 | 182.9 | 276.9 |

## Fix
bl_ota takes sink_ratio. The sinks keep 100 uA per side and k, and the tail and output branches share the
rest of the 200 uA per k, so the supply current is unchanged. bl_term's amplifier runs at 1.075 with 55 load
units on each output. Under full steering its cascodes keep 24 uA (7.5% of the tail). The
cascodes now give 27% of the amplifier's noise power at its output (164.2 uVrms, scratch split as above).

`make test` on commit 8149e68 (the clean-clone CI of 4b5f82d, with the same circuits and benches, gave the same
figures):

| figure | before | after |
|---|---|---|
| noise estimate at ss, 125 C, passives low / ff, 125 C, passives low / tt, 125 C, 1.62 V (uVrms) | 326.3 / 299.8 / 285.8 | 276.9 / 265.5 / 248.5 |
| noise estimate at tt / ss_hot / ss_cold / ff_cold (uVrms) | 231.8 / 284.6 / 233.3 / 200.5 | 207.9 / 234.8 / 186.8 / 193.8 |
| held-p1 step, 50 mV, at tt / ss_hot / ss_cold / ff_cold (%) | 0.110 / 0.332 / 0.484 / 0.043 | 0.105 / 0.312 / 0.447 / 0.040 |
| termination amplifier's differential margin, tt / ss_hot / ss_cold / ff_cold (deg) | 77.0 / 72.4 / 71.0 / 79.4 | 76.3 / 70.9 / 67.4 / 79.0 |
| supply power at tt (mW) | 2.469 | 2.470 |
| THD at ss_cold (dBc) | -58.4 | -58.6 |
| worst passband deviation (dB) | 0.077 | 0.066 |

The "before" figures of the sign-off corners are from the clean-clone CI of c6ca44a, whose noise bench took
kT/C at nominal capacitance.

The lower branch current lowers the folding node's pole, which costs the termination amplifier 3.6 degrees of
differential margin at ss, -40 C. Its margin at the end of p1 with less wiring than the estimate is still
open (design review R41), and so is the top-plate wiring that each switched capacitor samples with it (R43).
