# Termination amplifier too slow for the sampling edge

## What happened
The held-p1 step bench (bench `step` of signoff/blocks.toml) holds the whole filter in p1 with its clocks
static, steps the source through its 1 kOhm a side, and reads how much of the step in y is still missing
238 ns later, at the fall of p1e. On the design of e350f82 it read:

| step | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| 50 mV, unsettled at 238 ns (%) | 0.72 | 2.19 | 3.74 | 0.19 |
| 0.6 V, unsettled at 238 ns (%) | 0.81 | 2.41 | 4.60 | 0.23 |
| 0.6 V, unsettled at 200 ns (%) | 1.79 | 4.36 | 7.52 | 0.62 |

The plan's review table had claimed 0.1% at 200 ns at ss, 125 C. The wire loads of bl_term taken from the
drawn bl_sec1 (commit cef8e26) made it much worse: 4.23% at tt and 9.70% at ss_cold for the 50 mV step.

## Cause
The loop time constant is the output load over the feedback factor and the amplifier's gm. The extracted
wiring puts about 4.7 pF on each virtual ground (865 fF to ground, 596 fF to its twin and the top plates of
the five branches) against a 5.06 pF feedback capacitor, and 3.3 pF more on the output (the amplifier's
output wiring and the feedback capacitor's bottom plate). The amplifier's own output load (110 units per k,
3.96 pF at k=2) added to that, and its input pair (640 um at L=0.5) to the virtual ground. The switches
were a smaller share: bl_swn measures 0.83 kOhm at vcmi at tt, 1.03 at ss_cold, 1.58 at ss_hot and 0.49 at
ff_cold, and the n=1 gates 0.78 to 4.4 kOhm at mid-supply, so the x2 branch alone had a 22 ns time constant
at ss_cold.

## Attempts
Each row is the 50 mV step at ss_cold, with the wire loads, from benches/step.py's held_step on the
worktree's cells (tt, ss_hot and ff_cold where the row names them).

| attempt | 50 mV at ss_cold (%) |
|---|---|
| as it stood, k=2 | 9.70 |
| p1 switches: virtual-ground switches 6 um, bottom-plate gates n=3 | 9.25 |
| and k=3, load scaled with k (330 units) | 4.53 |
| and k=3, load 110 units | 2.29 |
| and k=3, load 55 units | 1.86 |
| and k=3, load 1 unit | 1.50 |
| as above with switches 10 um and gates n=4 and n=5 | 1.92 (with load 55) |
| k=3, load 1, input pair L=0.35 at the same W/L (672 um) | 1.29 |
| k=3.5, load 1, pair L=0.35, 784 um | 0.79 |
| as above with the standard switches | 1.21 |
| as above with switches 8 um and gates n=4 | 0.79 |
| k=3.5, load 1, pair L=0.35, 588 um | 0.89 |
| k=3.5, load 1, pair L=0.35, 980 um | 0.73 |

k stops at 3.5 because the supply power at tt reads 2.43 mW there (limit 2.5), and the input pair at 1000 um
is the widest single device that the kit's models take.

## Fix
bl_term's amplifier is k=3.5 with one unit of output load and a 1000 um, L=0.35 input pair; bl_ota takes the
load and the pair's width and length as parameters whose defaults keep the sections (and the drawn bl_sec1)
exactly as they were, and the drawn section's LVS still matches. bl_swn takes a width, 1.5 um by default; in
bl_term every switch that joins a branch to the virtual ground in p1 is 6 um and every p1 bottom-plate gate is
n=3.

The wire loads follow the units on each net, and the amplifier's output net now carries one unit instead of
220, so `make wire-loads` gives it 49 fF to ground and 20 fF to its twin in place of 724 and 304 fF
(commit 5554c51). Step bench on the fix (`signoff sim signoff/blocks.toml step --corner X`), before and
after that regeneration:

| step | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| 50 mV at 238 ns (%), output wiring as for 220 units | 0.18 | 0.52 | 0.73 | 0.08 |
| 50 mV at 238 ns (%) | 0.13 | 0.39 | 0.57 | 0.05 |
| 0.6 V at 238 ns (%) | 0.14 | 0.41 | 0.61 | 0.05 |
| 0.6 V at 200 ns (%) | 0.34 | 0.89 | 1.24 | 0.16 |

The supply power at tt is 2.434 mW (`signoff sim signoff/botladder.toml power --corner tt`, limit 2.5).

The termination amplifier's worst margin is now at the end of p1, where only its feedback capacitor closes
the loop: 77.4, 73.0, 71.9 and 79.7 degrees differential at tt, ss_hot, ss_cold and ff_cold, and 80.5
degrees common mode at worst (pm bench, all four corners, after the regeneration). The sections' margins
moved by less than 1.5 degrees.

The wider switches load the phases a little more. The clock bench's smallest gap is 3.24 ns and its
smallest early lead 2.62 ns, both at ff_cold (limits 3 and 2), and the widest gap is 7.53 ns at ss_cold
(limit 15), with no change to bl_clkgen (`signoff sim signoff/blocks.toml clocks`, all four corners).

The noise estimate at ss_hot, with the wire loads and this amplifier, is 260.5 uVrms (limit 300), of which
the termination amplifier's OTA gives 176.7 uVrms at y (`signoff sim signoff/botladder.toml noise --corner
ss_hot`).

The whole-filter gain bench at ss_cold (`signoff sim signoff/botladder.toml gain --corner ss_cold
--samples 0`, drawn section extracted, output wiring as for 220 units) reads -0.041, -0.078 and -0.100 dB at
60, 120 and 240 kHz, against -0.060, -0.240 and -0.321 dB on 80c7054 without the wire loads, so the stretch
row of 0.2 dB at the worst corner is met there. The output common mode at the sampling edges is 15.7 mV
below half the supply. After the regeneration the gain bench at tt reads -0.025, -0.045 and -0.058 dB,
38.38 dB of attenuation at 10 kHz, and a common mode 12.6 mV below half the supply; its transient took
1,168 CPU-s, against 387 on e350f82. THD at 0.6 Vpp and 100 kHz is -60.4 dBc at ss_cold (limit -50, -59.3 dBc on
80c7054; run before the regeneration), -78.3 dBc at ss_hot and -83.8 dBc at tt (`signoff sim
signoff/botladder.toml thd`). THD at ff_cold (-96.2 dBc on 80c7054) was not rerun.

With the above the 50 mV row (0.5% at most) was still missed at ss_cold, at 0.57%. About a quarter of what
was left there is x2: the held section amplifier gives back the charge that the virtual ground's first jump
draws through the x2 capacitor, and y follows it through 232/281. More k is not open, because k=3.5 already
takes the supply power to 2.434 mW of 2.5.

The tail cascode of bl_ota was then widened to keep the tail source in saturation (failure note "Tail
source of bl_ota at the edge of saturation"), and with it, on 2bce61e, the step bench meets both rows at
every corner, and the supply power at tt is 2.464 mW (limit 2.5):

| step | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| 50 mV at 238 ns (%) | 0.11 | 0.33 | 0.48 | 0.04 |
| 0.6 V at 238 ns (%) | 0.12 | 0.35 | 0.51 | 0.05 |
| 0.6 V at 200 ns (%) | 0.30 | 0.77 | 1.08 | 0.14 |
