# botladder datasheet

botladder is a third-order, 0.5 dB Chebyshev switched-capacitor high-pass ladder on SKY130 for the baseband
of a low-IF receiver. The passband edge is 40 kHz and the clock 2 MHz in two non-overlapping phases, derived
on chip from a 4 MHz reference. Three lossless integrator sections hold the states of the doubly terminated
ladder (shunt L1, series C2, shunt L3). One delay-free termination amplifier forms the terminated output
y = Vin - x1 - x2 - x3 afresh in every p1, so the loops through the resistive terminations carry no
half-clock delay. The output is y at 0 dB nominal passband gain. The next stage samples it on the falling
edge of p1e, while the termination amplifier's feedback stays closed until p1 falls.

## Operation

- In p1 the termination amplifier takes Vin directly, x2 directly (x2 holds in p1), and x1 and x3 through
  capacitors charged from their held outputs in p2. Its feedback capacitor is emptied in p2, so y keeps no
  memory of the previous period.
- Also in p1, x1 integrates y and x2, and x3 integrates y. These are chains of two settling amplifiers, never
  a loop inside one phase.
- In p2 x2 integrates x3. The termination amplifier holds y on a 72 fF capacitor that was charged to y in p1.
- The next stage (2 pF per side in the benches) is charged to y in p1 and reset in p2.
- The capacitor plates that face Vin are shorted together in p2, so the input common mode (0.7 to 1.1 V) is
  cancelled and only the difference is transferred.
- Switches at virtual grounds are nfet_01v8_lvt and open on the early phases p1e and p2e (bottom-plate
  sampling). Switches at signal nodes are transmission gates of low-threshold devices.
- Every network capacitor is cap_mim_m3_1 made of an 18.0 fF unit (2.85 um square). Signal-side plates return
  to vcmo (VDD/2) and virtual-ground plates to vcmi (0.31 VDD).

## Network and capacitors

The design script (`python3 -m design`) computes the prototype (g = 1.5963, 1.0967, 1.5963), places the
network's poles on the bilinear reference's poles (0.8175 and 0.9601 +- j0.1084) and fits the remaining
ratios. The fit puts the weight of y into x2 at zero, so the termination amplifier needs no input set in p2.
States are scaled to peak at 0.58 V differential for a full-scale input, under the 0.60 V at which bl_ota
keeps 46 dB of gain at ss, 1.62 V, 125 C with the passives low. The sets are sized for 170 uVrms of kT/C at
398 K.

| amplifier | input capacitors per side (fF) | feedback or integrating (fF) | output load (fF) |
|---|---|---|---|
| term (k=2) | Vin 4428, x1 2736, x2 4176, x3 2682 | 5058 in p1, hold 72 in p2 | 3960 in bl_ota |
| sec1 (k=1) | y 504, x2 396 | 2718 | 1980 in bl_ota, 2160 |
| sec2 (k=1) | x3 324 | 2700 | 1980 in bl_ota, 3600 |
| sec3 (k=1) | y 828 | 3222 | 1980 in bl_ota, 2160 |

With the rounded units the ideal network follows the reference within 0.022 dB from 20 kHz to 1 MHz, its
largest pole is at |z| = 0.9662, and the kT/C estimate at 398 K is 167.0 uVrms (design script run). The
total is 47.7 pF per side.

## Performance

Every figure was made by `signoff run` in `.ci/run` on a clean clone of commit e37cdf1 (the earlier clean-clone runs of 3169749 and 11f9e0b gave the same
nominal figures), except where the
table names another run. Source: "extracted" means bl_sec1 was drawn and extracted (capacitance only) and the
rest of the filter simulated as schematic with junction areas and estimated wire loads; "schematic" means no
block was extracted. Corners: tt (1.8 V, 27 C), ss_hot (1.62 V, 125 C, passives high), ss_cold (1.62 V,
-40 C, passives high), ff_cold (1.98 V, -40 C, passives low).

| figure | limit | tt | ss_hot | ss_cold | ff_cold | source |
|---|---|---|---|---|---|---|
| gain minus reference at 60 kHz (dB) | +-0.5 | -0.020 | -0.047 | -0.060 | -0.020 | extracted |
| gain minus reference at 120 kHz (dB) | +-0.5 | -0.063 | -0.147 | -0.240 | -0.046 | extracted |
| gain minus reference at 240 kHz (dB) | +-0.5 | -0.089 | -0.199 | -0.321 | -0.061 | extracted |
| passband deviation, 10 mismatch runs at tt (dB) | +-0.5 | -0.106 to -0.015 | | | | extracted |
| 10 kHz gain (dB) | 20 min below nominal | -38.77 | -38.57 | -38.01 | -38.79 | extracted |
| attenuation at 10 kHz re measured passband (dB) | 34 min, tt | 38.44 | | | | extracted |
| phase margin, term DM / CM (deg) | 55 min | 62.1 / 85.3 | 61.9 / 84.5 | 63.8 / 82.4 | 61.1 / 85.7 | schematic |
| phase margin, sec1 DM / CM (deg) | 55 min | 88.4 / 86.4 | 89.1 / 86.2 | 89.3 / 84.7 | 88.0 / 86.4 | extracted |
| phase margin, sec2 DM / CM (deg) | 55 min | 87.2 / 86.2 | 87.9 / 86.0 | 88.2 / 84.6 | 86.4 / 86.1 | schematic |
| phase margin, sec3 DM / CM (deg) | 55 min | 88.2 / 86.2 | 90.0 / 86.0 | 91.4 / 84.6 | 86.8 / 86.0 | schematic |
| THD, 0.6 Vpp at 100 kHz (dBc) | -50 max | -85.1 | -76.5 | -59.3 | -96.2 | extracted |
| output noise 1 kHz to 1 MHz, estimate (uVrms) | 300 max | 211.8 | 240.3 | 183.9 | 193.2 | schematic |
| of which kT/C / OTAs (uVrms) | | 145.1 / 154.3 | 167.1 / 172.7 | 127.8 / 132.2 | 127.8 / 144.9 | schematic |
| supply power (mW) | 2.5 max, tt | 1.91 | | | | extracted |
| bias reference current, 1 us and 1 ms ramps (uA) | 1 min | 9.85 | 10.31 | 6.83 | 9.46 | schematic |
| smallest non-overlap gap (ns) | 3 to 15 | 4.39 | 5.60 | 7.13 | 3.32 | schematic |
| early lead of p1e and p2e (ns) | 2 min | 3.95 | 6.13 | 6.04 | 2.63 | schematic |
| model agreement, yield | 0.3 dB | not built | | | | |

The passband deviation is largest at ss, -40 C and grows with frequency (0.321 dB at 240 kHz). It meets the
specification's 0.5 dB but misses the 0.2 dB stretch row there; the other corners are within 0.2 dB. The
noise is an estimate: each OTA's .noise in its held phase network, sampled once a period and carried through
the network's noise transfer, plus the kT/C of every switched capacitor. The gap and lead rows and the bias
windows are the project's own (the blocks configuration); the locked rows are the specification's.

At the crossings of the ranges that CI does not run, at both ends of the input common mode and after an
overload of three times full scale, every figure holds (doc/crossings.md). The lowest is the termination
amplifier's phase margin at ff, 1.62 V, 125 C: 57.5 degrees, under the 60 degrees we aim for.

## Area

bl_sec1 is drawn: 110,765 um^2 (signoff's bl_sec1.area_um2 in the same run), with 7.8 pF of extracted
wiring capacitance. It holds 15.5 pF of network and load capacitance in 2.85 um units, in two common-centroid
arrays with dummy rings, above its amplifier's rows.

The rest is not drawn, so its area is an estimate only. Scaled by capacitance from the drawn section
(7,146 um^2 per pF with its amplifier and wiring), the other three amplifiers, their 79.8 pF and the bias and
clock blocks come to about 0.57 mm^2, so about 0.68 mm^2 for the filter. The drawn section's floorplan leaves
space beside its narrow rows, so a denser floorplan would cut this. The bare MIM area of the whole network
is 0.048 mm^2 (95.3 pF at 2 fF/um^2).

## Ports

| port | dir | description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| inp, inn | in | differential input, 0.6 Vpp full scale, common mode 0.7 to 1.1 V, source up to 1 kOhm per side |
| outp, outn | out | y, sampled at the falling edge of p1e, common mode vcmo, load up to 2 pF per side |
| p1, p1b | out | phase 1 and its complement; bl_term's feedback opens on the fall of p1 |
| p2, p2b | out | phase 2 and its complement; the next stage resets in p2 |
| p1e | out | early phase 1, falls at least 2 ns before p1; the next stage samples y on its falling edge |
| p2e | out | early phase 2, falls at least 2 ns before p2 |
| clk_ref | in | 4 MHz CMOS reference |
| en | in | high runs; low powers down the bias and holds the divider in reset |
