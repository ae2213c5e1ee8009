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

Every figure in the table was made by `signoff run` in `.ci/run` on a clean clone of commit 80c7054, with an
empty HOME and ../shared beside it, except where the run column names another. Source: "extracted" means that
bl_sec1 was drawn and extracted (capacitance only) and the rest of the filter simulated as schematic with
junction areas and estimated wire loads; "schematic" means that no block was extracted; "model" means the
error model below, with its parameters from block simulations of that run. Runs: CI is that clean-clone run;
corners is the model bench at each corner on commit 7f98006, outside CI (`make model-corners`), whose figures
at tt are those of the CI run; crossings is `make crossings` (doc/crossings.md). Corners: tt
(1.8 V, 27 C), ss_hot (1.62 V, 125 C, passives high), ss_cold (1.62 V, -40 C, passives high), ff_cold
(1.98 V, -40 C, passives low).

| figure | limit | tt | ss_hot | ss_cold | ff_cold | source | run |
|---|---|---|---|---|---|---|---|
| gain minus reference at 60 kHz (dB) | +-0.5 | -0.020 | -0.047 | -0.060 | -0.020 | extracted | CI |
| gain minus reference at 120 kHz (dB) | +-0.5 | -0.063 | -0.147 | -0.240 | -0.046 | extracted | CI |
| gain minus reference at 240 kHz (dB) | +-0.5 | -0.089 | -0.199 | -0.321 | -0.061 | extracted | CI |
| passband deviation, 10 mismatch runs at tt (dB) | +-0.5 | -0.106 to -0.015 | | | | extracted | CI |
| worst passband deviation, stretch (dB) | 0.2 max | 0.089 | 0.199 | 0.321 | 0.061 | extracted | CI, missed at ss_cold |
| 10 kHz gain (dB) | | -38.77 | -38.57 | -38.01 | -38.79 | extracted | CI |
| attenuation at 10 kHz re measured passband (dB) | 34 min, tt | 38.44 | | | | extracted | CI |
| phase margin, term DM / CM (deg) | 55 min | 90.1 / 86.8 | 90.1 / 85.9 | 90.1 / 84.0 | 90.2 / 87.2 | schematic | CI |
| phase margin, sec1 DM / CM (deg) | 55 min | 88.7 / 88.2 | 89.3 / 87.9 | 89.6 / 86.5 | 88.3 / 88.1 | extracted | CI |
| phase margin, sec2 DM / CM (deg) | 55 min | 87.3 / 87.9 | 87.9 / 87.7 | 88.3 / 86.4 | 86.5 / 87.8 | schematic | CI |
| phase margin, sec3 DM / CM (deg) | 55 min | 88.3 / 87.6 | 90.1 / 87.5 | 91.5 / 86.1 | 86.9 / 87.4 | schematic | CI |
| phase margin, drawn section alone, DM (deg) | 55 min | | | | 88.27 worst | extracted | CI |
| THD, 0.6 Vpp at 100 kHz (dBc) | -50 max | -85.1 | -76.5 | -59.3 | -96.2 | extracted | CI |
| output noise 1 kHz to 1 MHz, estimate (uVrms) | 300 max | 212.2 | 240.7 | 184.3 | 193.6 | schematic | CI |
| of which kT/C / OTAs (uVrms) | | 145.1 / 154.8 | 167.1 / 173.3 | 127.8 / 132.7 | 127.8 / 145.4 | schematic | CI |
| supply power (mW) | 2.5 max, tt | 1.91 | | | | extracted | CI |
| model minus transistors at 60 kHz (dB) | +-0.3, tt | -0.003 | +0.040 | +0.055 | -0.011 | model, extracted | CI; corners |
| model minus transistors at 120 kHz (dB) | +-0.3, tt | +0.028 | +0.131 | +0.221 | +0.000 | model, extracted | CI; corners |
| model minus transistors at 240 kHz (dB) | +-0.3, tt | +0.039 | +0.154 | +0.260 | +0.004 | model, extracted | CI; corners |
| passband yield, 0.2% capacitor mismatch, 2,000 samples, stretch (%) | 99 min | 100.0 | | | | model | CI |
| dynamic range, 0.6 Vpp against the noise estimate (dB) | | 60.2 | 59.0 | 61.4 | 61.0 | model | CI; corners |
| bias reference current, 1 us and 1 ms ramps (uA) | 1 min | 9.85 | 10.31 | 6.83 | 9.46 | schematic | CI |
| smallest non-overlap gap (ns) | 3 to 15, own row | 4.39 | 5.60 | 7.13 | 3.32 | schematic | CI |
| early lead of p1e and p2e (ns) | 2 min, own row | 3.95 | 6.13 | 6.04 | 2.63 | schematic | CI |
| divider bench: failed checks / unknown outputs | 0 / 0 | 0 / 0 | | | | RTL and gate netlist | CI |
| divider flow: worst slack at slow / fast corner, 5% derate (ns) | 0 min | 0.598 / 0.145 | | | | routed layout | CI |
| divider flow: violations | 0 | 0 | | | | routed layout | CI |

The passband deviation is largest at ss, -40 C and grows with frequency (0.321 dB at 240 kHz). It meets
the specification's 0.5 dB but misses the 0.2 dB stretch row there; the other corners are within 0.2 dB.
The noise is an estimate: each OTA's .noise in its held phase network, sampled once a period and carried
through the network's noise transfer, plus the kT/C of every switched capacitor (doc/noise_breakdown.png).
The gap and lead rows and the bias windows are the project's own (the blocks configuration); the locked
rows are the specification's. THD is far below its limit everywhere but at ss, -40 C, where the third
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
  against its tail current over its load, and at tt every amplifier needs less than a ninth of what it
  can slew (term 1.27 V/us of 14.0, sec3 1.45 of 16.0).
- Capacitor ratios come from the sizes in the netlists that are simulated (the extracted bl_sec1 and the
  schematic of the rest), read branch by branch from the wiring.
- Noise is the noise bench's estimate on those capacitors: kT/C of every switched capacitor and each
  OTA's .noise, carried through the network.

Its parameters come from block simulations that the command bench `model` (benches/model.py) makes at the
same corner: each amplifier's loop gain in both phases, in the whole filter with the switches held and the
next stage as load, and the held-p1 step. Two DC loop gains give the open-loop gain and the virtual-ground
capacitance, since T = A C_own / S. The bench also runs its own whole-filter transient with the three
passband tones, reads the settling windows from its clocks (242.2 ns in both phases at tt), and compares.
The figures below were made by `signoff sim signoff/botladder.toml model --corner tt` on commit 489f2a5.

| amplifier (tt) | loop gain p1 / p2 (dB) | crossover p1 / p2 (MHz) | open-loop gain (dB) | virtual-ground C (pF) | wiring in p1 / p2 only (fF) | tau p1 / p2 (ns) |
|---|---|---|---|---|---|---|
| term | 43.0 / 24.3 | 2.32 / 0.71 | 56.9 | 2.9 | 2935 / 81 | 68.5 / 223 |
| sec1 | 51.3 / 53.2 | 6.15 / 5.33 | 59.1 | 2.6 | 406 / 0 | 25.9 / 29.9 |
| sec2 | 53.6 / 52.6 | 4.22 / 5.93 | 57.1 | 1.4 | 0 / 173 | 37.7 / 26.8 |
| sec3 | 51.9 / 53.8 | 6.34 / 5.22 | 56.9 | 1.4 | 276 / 0 | 25.1 / 30.5 |

The virtual-ground capacitance is given to 0.1 pF, because it comes from the difference of two loop gains
read to about 0.05 dB. On y, 5.86 pF per side stays from p2 into p1 and 6.85 pF joins it, so y starts
each p1 at 0.350 of its held value less 0.061 of its target. The held-p1 step is 4.23% short at 238 ns,
and y keeps 4.00% of its distance from the start at the sampling edge, where one pole at the crossover
would keep 2.92%. The step shows no jump at its start (the source's 1 kOhm brings the charge in over
some ns), so its curve is taken as measured.

Term by term at tt, in dB from the reference at 60 / 120 / 240 kHz:

| term | 60 kHz | 120 kHz | 240 kHz |
|---|---|---|---|
| capacitor ratios as built | +0.003 | +0.001 | -0.001 |
| finite gain and virtual-ground capacitance | -0.044 | -0.053 | -0.062 |
| sections' settling | -0.000 | -0.000 | -0.000 |
| y's settling from its charge-shared start | +0.066 | -0.164 | -0.273 |
| model | +0.025 | -0.216 | -0.336 |
| transistors | -0.093 | -0.231 | -0.280 |

The model gives 0.94 of the transistors' deviation at 120 kHz and 1.20 at 240 kHz (share_120k and
share_240k). At 60 kHz it misses by +0.12 dB: the start and settling of y raise the model there while
the transistors fall. We have not found the term that makes this. Candidates are the same charge sharing
on x2, which the termination and sec1 read directly in p1 and which sec2 holds then, and the sections'
own settling in their held phase, which the model takes as one pole.

The same model with every capacitor drawn from a 0.2% Gaussian on each side (2,000 samples, fixed seed)
keeps all three passband tones within 0.5 dB of the prototype in every sample. The largest deviation from
the prototype over those samples and tones, systematic part included, is 0.400 dB at tt (yield_worst_db);
the systematic part alone is 0.336 dB at 240 kHz. The full scale is the largest input tone that keeps
every amplifier output within the design's 0.60 V swing limit on top of 50 mV of input offset: 0.600 Vpp
at tt, set by x2. Against the noise estimate of 200.7 uVrms that gives a dynamic range of 60.5 dB.

Across the corners (`signoff sim signoff/botladder.toml model --corner CORNER` on commit 489f2a5, ff_cold on
a875761, which only gives the bench more minutes, one run a corner, as `make model-corners` runs them):

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| model minus reference at 60 / 120 / 240 kHz (dB) | +0.025 / -0.216 / -0.336 | +0.058 / -0.355 / -0.553 | +0.042 / -0.519 / -0.788 | -0.005 / -0.148 / -0.223 |
| transistors minus reference, the bench's own transient (dB) | -0.093 / -0.231 / -0.280 | -0.165 / -0.389 / -0.473 | -0.209 / -0.529 / -0.650 | -0.068 / -0.154 / -0.184 |
| model minus transistors (dB) | +0.117 / +0.015 / -0.056 | +0.223 / +0.035 / -0.080 | +0.251 / +0.010 / -0.137 | +0.063 / +0.006 / -0.038 |
| share of the deviation explained at 120 / 240 kHz | 0.94 / 1.20 | 0.91 / 1.17 | 0.98 / 1.21 | 0.96 / 1.21 |
| y at the start of p1, per volt of held y / of target | 0.350 / -0.061 | 0.350 / -0.062 | 0.350 / -0.063 | 0.350 / -0.060 |
| held-p1 step short at 238 ns (%) | 4.23 | 7.01 | 9.70 | 2.52 |
| y left at the sampling edge, measured / one pole (%) | 4.00 / 2.92 | 6.97 / 5.08 | 9.70 / 6.81 | 2.30 / 1.69 |
| settling window in p1 (ns) | 242.2 | 238.5 | 238.0 | 243.8 |
| noise estimate, kT/C / OTAs (uVrms) | 145.1 / 138.7 | 167.1 / 155.8 | 127.8 / 121.5 | 127.8 / 129.9 |
| full scale, swing-limited (Vpp) | 0.600 (x2) | 0.580 (x2) | 0.562 (x2) | 0.611 (x2) |
| dynamic range (dB) | 60.5 | 59.1 | 61.0 | 61.5 |
| passband yield, 0.2% mismatch (%) | 100.0 | 0.2 | 0.0 | 100.0 |
| worst deviation over the yield samples (dB) | 0.400 | 0.618 | 0.852 | 0.287 |
| bench CPU time (s) | 877 | 835 | 744 | 1071 |

Against the aim of 0.05 dB at every corner and tone, the model misses at 60 kHz at every corner (+0.12 dB
at tt, +0.22 at ss_hot, +0.25 at ss_cold, +0.063 at ff_cold) and at 240 kHz at tt (-0.056), ss_hot
(-0.080) and ss_cold (-0.137); it meets it at 120 kHz everywhere and at 240 kHz at ff_cold. At ss_hot
and ss_cold the model's own systematic deviation passes 0.5 dB at 240 kHz (0.553 and 0.788 dB), so its
mismatch yield falls to 0.2% and 0%. The transistors deviate by 0.473 dB at ss_hot and by 0.529 and
0.650 dB at 120 and 240 kHz at ss_cold, beyond the specification's 0.5 dB.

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
(7,146 um^2 per pF with its amplifier and wiring), the other three amplifiers, their 79.8 pF and the bias and
clock blocks come to about 0.57 mm^2, so about 0.68 mm^2 for the filter. The drawn section's floorplan leaves
space beside its narrow rows, so a denser floorplan would cut this. The bare MIM area of the whole network
is 0.048 mm^2 (95.3 pF at 2 fF/um^2).

