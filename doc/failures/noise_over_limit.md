# Output noise over the limit

## What happened
The noise bench estimated 446.6 uVrms at ss, 125 C against the specification's 300 uVrms (1 kHz to 1 MHz,
differential). Of that, kT/C of the switched capacitors was 228.7 uVrms, as the design script sized it. The
OTAs' own sampled noise was 383.6 uVrms, where the plan allowed 150. At ss, 125 C the termination amplifier
alone left 316 uVrms on y at the end of p1 (283.7 uVrms at its output from .noise). The section amplifiers
added 36 to 129 uVrms each, the largest being x2 as it is read in p1 (noise bench, signoff sim at ss_hot).

## Cause
Three things, found by splitting each amplifier's .noise output by device (scratch decks at ss, 125 C, not in
the project):

- The folding sinks carried 74% of the termination amplifier's noise below 100 MHz. They were nfet_01v8,
  and in this kit's noise model the standard-threshold NMOS has a thermal noise factor (noise current over
  4kT gm) of 2.7 to 3.3 at L=2, and up to 10 at L=1. nfet_01v8_lvt has 1.7 to 2.0, and the PMOS devices 0.6
  to 1.0. With the sinks at gm/Id 14 and 1.75 times the input pair's current, the amplifier's noise was about
  ten times its input pair's.
- Each amplifier output drove its network capacitors through switches of 1 to 4 kOhm. Above the switches'
  corners (80 to 150 MHz) the output node kept only about 0.1 pF, so the amplifier's noise current set a wide
  noise band there. The bench reads the output node up to 10 GHz, while a sampling capacitor behind its
  switch does not see that band: in the first circuit at ss, 125 C the termination amplifier read 283.9 uVrms
  at its output and 179.3 uVrms across the next stage's sampling capacitor, and the x2 section 173.6 against
  124.1 uVrms across its reader.
- The capacitor sets were sized for 230 uVrms of kT/C alone, with no room left for the amplifiers.

A noise factor near 1.5, which the plan assumed, is not reachable with sinks at 1.2 times the tail (design
review R19): the sinks then carry 2.5 times the input pair's current and need 0.2 V of saturation voltage for
the swing at ss, 125 C with the passives low. The noise was therefore bought mostly with capacitance.

## Attempts
All figures are at ss, 1.62 V, 125 C, passives high.

1. Output load capacitors of 980 fF on each section, added for phase margin, took the estimate from 542 to
   447 uVrms. The termination amplifier is untouched by it.
2. bl_ota with sinks at 1.25 times the tail, lower gm/Id in the sinks (nfet_01v8, Vdsat 0.18 V) and PMOS
   loads, and the first capacitor set: 442.8 uVrms (kT/C 228.7, OTAs 379.2). The extra sink current took back
   what the lower gm/Id gave (noise bench run outside signoff on a scratch netlist).
3. The same with the sinks and the NMOS bias units on nfet_01v8_lvt at L=4: 403.0 uVrms (kT/C 228.7, OTAs
   331.8), same kind of run.
4. The committed design: attempt 3's amplifier with 1.98 pF per k on each OTA output inside bl_ota, section
   loads of 2.16, 3.60 and 2.16 pF, states scaled to 0.58 V differential, and capacitor sets sized for 170
   uVrms of kT/C. The estimate is 238.4 uVrms (kT/C 167.1, OTAs 170.1; termination amplifier 131.5 at y, x2
   read in p1 63.2, x3 and x1 held 53.0 and 50.9), from signoff sim noise at ss_hot. The other corners read
   208.9 (tt), 186.2 (ss_cold) and 189.7 uVrms (ff_cold).

## Where it stands
The row is met at every corner on the schematic, with 62 uVrms of margin at ss, 125 C. The capacitors cost
area: 47.6 pF per side in all, against 16.8 before.

The bench still reads each amplifier at its output node. Rerun on the same decks across the capacitors that
sample it (scratch runs at ss, 125 C), the termination amplifier reads 105.7 uVrms across the next stage's
capacitor against 118.1 at its output, and the held sections 55.1 to 66.2 against 71.2 to 84.5, so a bench
that reads the sampling capacitors would leave room for smaller loads.
