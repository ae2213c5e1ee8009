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
| term (k=3.5) | Vin 4428, x1 2736, x2 4176, x3 2682 | 5058 in p1, hold 72 in p2 | 990 in bl_ota |
| sec1 (k=1) | y 504, x2 396 | 2718 | 1980 in bl_ota, 2160 |
| sec2 (k=1) | x3 324 | 2700 | 1980 in bl_ota, 3600 |
| sec3 (k=1) | y 828 | 3222 | 1980 in bl_ota, 2160 |

With the rounded units the ideal network follows the reference within 0.022 dB from 20 kHz to 1 MHz, its
largest pole is at |z| = 0.9662, and the kT/C estimate at 398 K is 167.0 uVrms (design script run). The
total is 44.7 pF per side. The termination amplifier's settling sets the gain, so its own output load is
only the 55 units that narrow its noise band: behind their switches the network capacitors leave the output
bare above about 100 MHz, where its cascodes' noise would set y's. Its sinks run at 1.075 times the tail
(bl_ota's sink_ratio, 1.25 in the sections), which puts 16% more of the same supply current into the input
pair and pays for that load. Its input pair is 1000 um at L=0.35, and its virtual-ground switches in p1 are
6 um wide (0.12 to 0.36 kOhm at vcmi over the corners).

The schematic blocks carry wire loads written by cells/wire_loads.py from a capacitance-only extraction of
the drawn bl_sec1 (`make wire-loads`; `make test` fails when the committed loads differ). Each net of the
drawn section is a virtual ground, a switched top plate, a bottom plate or a state line, and each class's
wiring to ground and to the twin net is scaled by the square root of the units on the net. On bl_term this
puts 0.87 pF on each virtual ground, 0.45 to 0.61 pF on each switched top plate and 1.3 to 1.8 pF on each
bottom plate, against the 10 fF, 2 fF and 59 to 106 fF estimated before.

## Operating conditions

| condition | range |
|---|---|
| supply VDD | 1.62 to 1.98 V |
| temperature | -40 to 125 C |
| reference clock clk_ref | 4 MHz, CMOS levels (2 MHz filter clock) |
| input | 0.6 Vpp differential full scale, common mode 0.7 to 1.1 V, source up to 1 kOhm per side |
| load | a switched-capacitor stage of up to 2 pF per side that samples y on the fall of p1e and resets in p2 |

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

## Performance

Every figure in the table was made by `signoff run` in `.ci/run` on a clean clone of commit 4b5f82d, with an
empty HOME and ../shared beside it, except where the run column names another. Source: "extracted" means that
bl_sec1 was drawn and extracted (capacitance only, simulated with its parallel devices merged, m=mult) and the rest of the filter simulated as schematic with
junction areas and the wire loads that cells/wire_loads.py takes from the drawn section; "schematic" means
that no block was extracted; "model" means the error model below, with its parameters from block
simulations of that run. Runs: CI is that clean-clone run; corners is the model bench at each corner
outside CI (`make model-corners`, see the error model); crossings is `make crossings` (doc/crossings.md).
Corners: tt (1.8 V, 27 C), ss_hot (1.62 V, 125 C, passives high), ss_cold (1.62 V, -40 C, passives high),
ff_cold (1.98 V, -40 C, passives low).

| figure | limit | tt | ss_hot | ss_cold | ff_cold | source | run |
|---|---|---|---|---|---|---|---|
| gain minus reference at 60 kHz (dB) | +-0.5 | -0.020 | -0.024 | -0.018 | -0.028 | extracted | CI |
| gain minus reference at 120 kHz (dB) | +-0.5 | -0.035 | -0.051 | -0.038 | -0.040 | extracted | CI |
| gain minus reference at 240 kHz (dB) | +-0.5 | -0.046 | -0.066 | -0.056 | -0.049 | extracted | CI |
| passband deviation, 10 mismatch runs at tt, passband bench (dB) | +-0.5 | -0.050 to -0.019 | | | | extracted | CI |
| worst passband deviation, stretch (dB) | 0.2 max | 0.046 | 0.066 | 0.056 | 0.049 | extracted | CI |
| 10 kHz gain (dB) | | -38.73 | -38.40 | -38.03 | -38.82 | extracted | CI |
| attenuation at 10 kHz re measured passband (dB) | 34 min, tt | 38.43 | | | | extracted | CI |
| output common mode at the sampling edges less VDD/2 (mV) | | -0.7 | -1.1 | -3.9 | +0.3 | extracted | CI |
| phase margin, term DM / CM (deg), worst of p1, end of p1 and p2 | 55 min | 76.3 / 87.7 | 70.9 / 84.2 | 67.4 / 83.7 | 79.0 / 89.5 | schematic | CI |
| phase margin, sec1 DM / CM (deg) | 55 min | 87.4 / 87.6 | 87.6 / 87.1 | 87.7 / 85.5 | 87.1 / 87.7 | extracted | CI |
| phase margin, sec2 DM / CM (deg) | 55 min | 88.5 / 88.2 | 88.8 / 87.9 | 88.9 / 86.8 | 88.3 / 88.2 | schematic | CI |
| phase margin, sec3 DM / CM (deg) | 55 min | 87.6 / 87.7 | 87.7 / 87.2 | 87.8 / 85.9 | 87.4 / 87.8 | schematic | CI |
| phase margin, drawn section alone, DM (deg) | 55 min | | | | 87.08 worst | extracted | CI |
| held-p1 step, 50 mV, unsettled at 238 ns (%) | 0.5 max, own row | 0.105 | 0.312 | 0.447 | 0.040 | extracted | CI |
| held-p1 step, 0.6 V, unsettled at 238 ns (%) | 1.5 max, own row | 0.110 | 0.325 | 0.484 | 0.043 | extracted | CI |
| THD, 0.6 Vpp at 100 kHz (dBc) | -50 max | -83.2 | -77.5 | -58.6 | -95.2 | extracted | CI |
| output noise 1 kHz to 1 MHz, estimate (uVrms) | 300 max | 207.9 | 234.8 | 186.8 | 193.8 | extracted | CI |
| of which kT/C / OTAs (uVrms) | | 145.1 / 148.9 | 153.4 / 177.8 | 117.4 / 145.3 | 139.9 / 134.1 | extracted | CI |
| output noise at 125 C and 1.62 V, ss and ff with the passives low, tt (uVrms) | 300 max, own rows | 276.9 / 265.5 / 248.5 | | | | extracted | CI |
| of which kT/C / OTAs (uVrms) | | 182.9 / 208.0, 182.9 / 192.5, 167.1 / 184.0 | | | | extracted | CI |
| supply power (mW) | 2.5 max, tt | 2.470 | | | | extracted | CI |
| model minus transistors at 60 / 120 / 240 kHz (dB) | +-0.3, tt | -0.011 / -0.021 / -0.026 | | | | model, extracted | CI |
| share of the transistors' deviation the model gives, 120 / 240 kHz | 0.8 to 1.2, own rows, tt | 1.59 / 1.58 | | | | model, extracted | CI, open |
| passband yield, 0.2% capacitor mismatch, 2,000 samples, stretch (%) | 99 min | 100.0 | | | | model | CI |
| dynamic range, swing-limited full scale against the noise estimate (dB) | | 60.5 | | | | model | CI |
| bias reference current, 1 us and 1 ms ramps (uA) | 1 min | 9.85 | 10.31 | 6.83 | 9.46 | schematic | CI |
| smallest non-overlap gap (ns) | 3 to 15, own row | 4.33 | 5.51 | 7.07 | 3.26 | schematic | CI |
| early lead of p1e and p2e (ns) | 2 min, own row | 3.95 | 6.12 | 6.04 | 2.62 | schematic | CI |
| divider bench: failed checks / unknown outputs | 0 / 0 | 0 / 0 | | | | RTL and gate netlist | CI |
| divider flow: worst slack at slow / fast corner, 5% derate (ns) | 0 min | 0.598 / 0.145 | | | | routed layout | CI |
| divider flow: violations | 0 | 0 | | | | routed layout | CI |

Every corner stays within 0.07 dB of the reference. The held-p1 step is slowest at ss, -40 C, where 0.447%
of a 50 mV step is still missing at the sampling edge. The termination amplifier's lowest margin is at the
end of p1, where its feedback capacitor alone closes the loop (67.4 degrees at ss, -40 C).
The noise is an estimate: each OTA's .noise in its held phase network, with the drawn section extracted,
sampled once a period and carried through the network's noise transfer, plus the kT/C of every switched
capacitor at the corner's own cap_mim_m3_1 capacitance (doc/noise_breakdown.png). The sign-off corners pair
125 C with slow transistors and the high capacitor corner, so the noise rows at 125 C and 1.62 V with slow
and fast transistors and the passives low, and with typical ones, are the project's own
(signoff/noise_hot.toml). The estimate is highest at ss, 125 C with the passives low (276.9 uVrms, 8% under
the limit), where the termination amplifier gives 182.9 uVrms at y and kT/C 182.9 uVrms. The kT/C leaves
out the top-plate wiring that each switched capacitor samples with it (design review R43).
The step, gap and lead rows and the bias windows are the project's own (the blocks configuration); the
locked rows are the specification's. THD is far below its limit everywhere but at ss, -40 C, where the third
harmonic dominates (doc/thd_spectrum.png).

At the crossings of the ranges that CI does not run, at both ends of the input common mode and after an
overload of three times full scale, every figure holds (doc/crossings.md).

![Response on transistors at every corner against the error model and the reference](response.png)

## Error model

The error model (design/errors.py) runs the network's charge equations for one side, as wired in cells/,
with what the transistors add:

- Finite gain and virtual-ground capacitance. At the end of a phase each virtual ground sits at -v/A, and
  every capacitor on it holds that charge too. An integrator then leaks by (C + S_off/A) / (C + S_on/A) a
  period, where S is the capacitance on its virtual ground while it holds and while it integrates. The
  wiring of the switched top plates, which meets a virtual ground in one phase only, is read from the
  netlists and kept apart from the capacitance that stays on the node.
- The start of y in p1. At the start of p1 the held y shares its charge with everything that was reset in
  p2 and now joins it: the next stage, the sections' y capacitors, the bottom plate of the p1 feedback
  capacitor and their wiring. The feedback capacitor also passes the input charge to y before the amplifier
  can answer. Both are read from the netlists that are simulated.
- The settling of y. From that start y settles along the curve of a held-p1 step (benches/step.py at the
  same corner: the whole filter held in p1, the source stepped by 50 mV through 1 kOhm), read at the
  window from the start of p1 to the fall of p1e. x1 and x3 chase that y with one pole each.
- The sections settle with one pole, tau = 1/(2 pi f_c) from their loop crossover.
- Slewing is checked, not modelled: the slope each amplifier needs at the start of its phase is set
  against its tail current over its load, and at tt every amplifier needs less than a tenth of what it
  can slew (term 3.26 V/us of 40.5, sec3 1.54 of 16.7).
- Capacitor ratios come from the sizes in the netlists that are simulated (the extracted bl_sec1 and the
  schematic of the rest), read branch by branch from the wiring.
- Noise is the noise bench's estimate on those capacitors: kT/C of every switched capacitor and each
  OTA's .noise, carried through the network.

Its parameters come from block simulations that the command bench `model` (benches/model.py) makes at the
same corner: each amplifier's loop gain in both phases, in the whole filter with the switches held and the
next stage as load, and the held-p1 step. Two DC loop gains give the open-loop gain and the virtual-ground
capacitance, since T = A C_own / S. The bench also runs its own whole-filter transient with the three
passband tones, reads the settling windows from its clocks (242.9 ns in p1 at tt), and compares. The
figures below were made by the model bench of the CI run.

| amplifier (tt) | loop gain p1 / p2 (dB) | crossover p1 / p2 (MHz) | open-loop gain (dB) | virtual-ground C (pF) | wiring in p1 / p2 only (fF) | tau p1 / p2 (ns) |
|---|---|---|---|---|---|---|
| term | 42.8 / 23.8 | 6.27 / 3.03 | 56.7 | 3.0 | 2935 / 81 | 25.4 / 52.5 |
| sec1 | 51.4 / 53.3 | 6.34 / 5.50 | 59.2 | 2.6 | 406 / 0 | 25.1 / 29.0 |
| sec2 | 53.7 / 52.7 | 4.19 / 6.12 | 57.2 | 1.4 | 0 / 173 | 38.0 / 26.0 |
| sec3 | 52.0 / 53.9 | 6.54 / 5.39 | 57.0 | 1.4 | 276 / 0 | 24.3 / 29.6 |

The virtual-ground capacitance is given to 0.1 pF, because it comes from the difference of two loop gains
read to about 0.05 dB. On y, 2.22 pF per side stays from p2 into p1 and 6.85 pF joins it, so y starts
each p1 at 0.170 of its held value less 0.078 of its target, and the amplifier settles most of y in every
p1. The held-p1 step is 0.10% short at 238 ns, and y keeps 0.09% of its distance from the start at the
sampling edge, where one pole at the crossover would keep 0.01%.

Term by term at tt, in dB from the reference at 60 / 120 / 240 kHz:

| term | 60 kHz | 120 kHz | 240 kHz |
|---|---|---|---|
| capacitor ratios as built | +0.003 | +0.001 | -0.001 |
| finite gain and virtual-ground capacitance | -0.043 | -0.054 | -0.063 |
| sections' settling | -0.000 | -0.000 | -0.000 |
| y's settling from its charge-shared start | +0.009 | -0.003 | -0.008 |
| model | -0.031 | -0.056 | -0.072 |
| transistors | -0.020 | -0.035 | -0.046 |

Model minus transistors is -0.011, -0.021 and -0.026 dB, within the 0.05 dB we aim for. Because the
transistors deviate by only 0.02 to 0.05 dB, that difference is more than half their deviation: the model
gives 1.59 and 1.58 times it at 120 and 240 kHz (share_120k and share_240k), outside the 0.8 to 1.2 of the
project's own rows, which are open. Nearly all of the model's deviation is its finite-gain term, so that term reads
about half as much again as the transistors show; we have not found why. The earlier miss at 60 kHz
(+0.12 dB at tt before the termination amplifier was resized) is now -0.011 dB.

The same model with every capacitor drawn from a 0.2% Gaussian on each side (2,000 samples, fixed seed)
keeps all three passband tones within 0.5 dB of the prototype in every sample. The largest deviation from
the prototype over those samples and tones, systematic part included, is 0.136 dB at tt (yield_worst_db),
against 0.072 dB for the systematic part alone at 240 kHz. The full scale is the largest input tone that
keeps every amplifier output within the design's 0.60 V swing limit on top of 50 mV of input offset:
0.623 Vpp at tt, set by x3. Against the noise estimate of 207.9 uVrms that gives a dynamic range of 60.5 dB.

Across the corners (`make model-corners` on commit 6917a81, one run of `signoff sim signoff/botladder.toml
model --corner CORNER` a corner; its tt run gives the same figures as the CI run):

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| model minus reference at 60 / 120 / 240 kHz (dB) | -0.031 / -0.056 / -0.072 | -0.012 / -0.070 / -0.098 | -0.007 / -0.080 / -0.115 | -0.041 / -0.056 / -0.069 |
| transistors minus reference, the bench's own transient (dB) | -0.020 / -0.035 / -0.046 | -0.024 / -0.049 / -0.065 | -0.015 / -0.039 / -0.055 | -0.028 / -0.040 / -0.049 |
| model minus transistors (dB) | -0.011 / -0.021 / -0.026 | +0.012 / -0.020 / -0.033 | +0.008 / -0.041 / -0.060 | -0.014 / -0.016 / -0.021 |
| share of the deviation the model gives at 120 / 240 kHz | 1.59 / 1.58 | 1.41 / 1.51 | 2.06 / 2.07 | 1.39 / 1.42 |
| y at the start of p1, per volt of held y / of target | 0.170 / -0.078 | 0.170 / -0.079 | 0.170 / -0.080 | 0.169 / -0.076 |
| held-p1 step short at 238 ns (%) | 0.10 | 0.31 | 0.45 | 0.04 |
| y left at the sampling edge (%) | 0.09 | 0.31 | 0.46 | 0.03 |
| settling window in p1 (ns) | 242.9 | 238.0 | 236.4 | 243.8 |
| noise estimate, kT/C / OTAs (uVrms) | 145.1 / 148.9 | 153.4 / 177.8 | 117.4 / 145.3 | 139.9 / 134.1 |
| full scale, swing-limited (Vpp) | 0.623 (x3) | 0.620 (x2) | 0.620 (x2) | 0.625 (x3) |
| dynamic range (dB) | 60.5 | 59.4 | 61.4 | 61.1 |
| passband yield, 0.2% mismatch (%) | 100.0 | 100.0 | 100.0 | 100.0 |
| worst deviation over the yield samples (dB) | 0.136 | 0.162 | 0.179 | 0.133 |

Against the aim of 0.05 dB at every corner and tone, the model misses only at ss, -40 C and 240 kHz, by
-0.060 dB; everywhere else it is within 0.041 dB. At 120 and 240 kHz it reads more deviation than the
transistors at every corner, which is why every share is above 1.2, most at ss, -40 C, where the model's
term for the settling of y is largest (-0.017 and -0.041 dB).

## Delay-free termination against a delayed one and MLDD

The same capacitors with a conventional delayed source termination (y formed in p2 from the held states and
integrated in the next p1, half a period late) stray from the prototype by +1.315, +0.292 and -0.021 dB at
60, 120 and 240 kHz, with ideal amplifiers. With the delay-free termination they stray +0.003, +0.001 and
-0.001 dB. An MLDD ladder at fs/fp = 50 needs section gains of 9.9 and 14.4, and with its best termination
phasing keeps a pole at |z| = 287: it grows by 49 dB every clock period, so it can't be built at this clock
ratio at all (design script and model bench, CI run).

## Plots

Generated by `make plots` (benches/plots.py) from the CI run's folder, and by `make layout-png`
(layout/snapshot.py) from the built GDS.

- doc/response.png: the response on transistors at every corner against the error model at tt and the
  reference.
- doc/thd_spectrum.png: harmonics 2 to 5 of the 0.6 Vpp 100 kHz tone at every corner.
- doc/noise_breakdown.png: each kT/C and OTA contribution at y, at every corner.
- doc/bl_sec1_layout.png: the drawn section.

## Area

bl_sec1 is drawn: 110,765 um^2 (signoff's bl_sec1.area_um2 in the same run), with 7.8 pF of extracted
wiring capacitance. It holds 15.5 pF of network and load capacitance in 2.85 um units, in two common-centroid
arrays with dummy rings, above its amplifier's rows.

The rest is not drawn, so its area is an estimate only. Scaled by capacitance from the drawn section
(7,146 um^2 per pF with its amplifier and wiring), the other three amplifiers and their 73.9 pF come to about
0.53 mm^2, so about 0.65 mm^2 for the filter with the bias and clock blocks. The termination amplifier's
larger devices are not in this scaling. The drawn section's floorplan leaves space beside its narrow rows, so
a denser floorplan would cut this. The bare MIM area of the whole network is 0.045 mm^2 (89.4 pF at
2 fF/um^2).

