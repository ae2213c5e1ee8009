# Crossings of the ranges

The sign-off corners take slow transistors with high passives hot and cold and fast ones with low passives
cold. The ranges also allow the crossings below, which CI does not run. We ran the shortest bench of each
block once at each of them with `make crossings` (signoff run of crossings/crossing_blocks.toml and
crossings/crossing_thd.toml on commit d867de1, schematic, the drawn section extracted where the bench takes
it). The rows are the limits of the sign-off rows and of the blocks configuration.

| figure | limit | ff, 1.62 V, 125 C | ff, 1.98 V, -40 C, passives high | ss, 1.62 V, 125 C, passives low | ss, 1.62 V, -40 C, passives low |
|---|---|---|---|---|---|
| phase margin, termination amplifier, DM (deg) | 55 min | 57.46 | 61.88 | 61.36 | 63.3 |
| phase margin, termination amplifier, CM (deg) | 55 min | 85.42 | 85.12 | 84.51 | 82.42 |
| phase margin, sec1, DM (deg) | 55 min | 88.47 | 88.25 | 88.98 | 89.05 |
| phase margin, sec1, CM (deg) | 55 min | 86.47 | 86.14 | 86.16 | 84.48 |
| phase margin, sec2, DM (deg) | 55 min | 87.23 | 87.28 | 87.22 | 87.64 |
| phase margin, sec2, CM (deg) | 55 min | 86.22 | 85.94 | 85.93 | 84.31 |
| phase margin, sec3, DM (deg) | 55 min | 88.35 | 87.67 | 89.93 | 91.52 |
| phase margin, sec3, CM (deg) | 55 min | 86.29 | 85.9 | 85.89 | 84.18 |
| output noise, estimate (uVrms) | 300 max | 248.3 | 178.4 | 263.3 | 202.7 |
| reference current after both ramps (uA) | 1 min | 10.33 | 6.226 | 17.02 | 10.52 |
| start-up leg current after settling (uA) | 0.1 max | 4.0e-11 | 4.2e-20 | 5.4e-13 | 3.0e-22 |
| smallest non-overlap gap (ns) | 3 min | 4.367 | 5.415 | 3.716 | 4.707 |
| widest non-overlap span (ns) | 15 max | 4.731 | 5.638 | 4.092 | 5.084 |
| early lead (ns) | 2 min | 4.503 | 4.422 | 3.707 | 3.762 |
| p1 period error (%) | 1 max | 0.003 | 0.0012 | 0.002 | 0.0018 |

THD of a 0.6 Vpp 100 kHz tone at ss, 1.62 V, -40 C with the passives low, the corner with the least output
swing: -66.8 dBc (limit -50 dBc).

Every figure is met, so no crossing case was added as a row of a configuration of our own. The closest is
the termination amplifier's differential phase margin at ff, 1.62 V, 125 C (57.5 degrees), where the fast
amplifier with nominal passives sees the highest crossover against its output pole. That meets the
specification's 55 degrees but misses the 60 degrees we aim for; at the four sign-off corners the same margin
is 61.1 degrees or more. The noise estimate is
highest at ss, 125 C with the passives low (263.3 uVrms), where the constant-gm current is largest and the
capacitors are smallest.

## Input common mode

The port takes an input common mode of 0.7 to 1.1 V. The gain bench at tt with the common mode at both ends
(`signoff sim signoff/botladder.toml gain --corner tt --samples 0 --at vcm=0.7,1.1` on commit 3169749):

| figure | limit | 0.7 V | 1.1 V |
|---|---|---|---|
| gain minus reference at 60 kHz (dB) | +-0.5 | -0.019 | -0.021 |
| gain minus reference at 120 kHz (dB) | +-0.5 | -0.062 | -0.065 |
| gain minus reference at 240 kHz (dB) | +-0.5 | -0.088 | -0.091 |
| attenuation at 10 kHz re passband (dB) | 34 min | 38.44 | 38.44 |

## Overload

A 100 kHz tone at three times full scale (1.8 Vpp differential) for 20 us, then at full scale, with the
50 us record starting 20 us after the overload ends (`signoff run crossings/overload.toml`, commit 7078e3a,
also run by `make crossings`). The filter comes back with its full-scale figures, so no amplifier latches
and no cascode stays cut off after full steering.

| figure | limit | tt | ss, 1.62 V, 125 C |
|---|---|---|---|
| THD after the overload (dBc) | -50 max | -85.4 | -76.4 |
| gain at 100 kHz minus reference after the overload (dB) | +-0.5 | -0.057 | -0.133 |
