# Crossings of the ranges

The sign-off corners take slow transistors with high passives hot and cold and fast ones with low passives
cold. The ranges also allow the crossings below. We ran the shortest bench of each block once at each of
them with `make crossings` (signoff run of crossings/crossing_blocks.toml and crossings/crossing_thd.toml on
commit 8149e68, bl_sec1 drawn and extracted where the bench takes it, the rest schematic). The rows are the
limits of the sign-off rows and of the blocks configuration.

| figure | limit | ff, 1.62 V, 125 C | ff, 1.98 V, -40 C, passives high | ss, 1.62 V, 125 C, passives low | ss, 1.62 V, -40 C, passives low |
|---|---|---|---|---|---|
| phase margin, termination amplifier, DM (deg) | 55 min | 76.64 | 78.94 | 68.3 | 65.14 |
| phase margin, termination amplifier, CM (deg) | 55 min | 87.38 | 88.62 | 84.49 | 84.85 |
| phase margin, sec1, DM (deg) | 55 min | 87.4 | 87.38 | 87.33 | 87.49 |
| phase margin, sec1, CM (deg) | 55 min | 87.78 | 87.57 | 86.83 | 85.07 |
| phase margin, sec2, DM (deg) | 55 min | 88.6 | 88.52 | 88.68 | 88.75 |
| phase margin, sec2, CM (deg) | 55 min | 88.31 | 88.13 | 87.69 | 86.52 |
| phase margin, sec3, DM (deg) | 55 min | 87.66 | 87.63 | 87.54 | 87.6 |
| phase margin, sec3, CM (deg) | 55 min | 87.79 | 87.61 | 87.01 | 85.61 |
| output noise, estimate (uVrms) | 300 max | 244.7 | 166.1 | 276.9 | 223.1 |
| of which kT/C / OTAs (uVrms) | | 167.1 / 178.8 | 117.4 / 117.5 | 182.9 / 208.0 | 139.9 / 173.8 |
| reference current after both ramps (uA) | 1 min | 10.33 | 6.226 | 17.02 | 10.52 |
| start-up leg current after settling (uA) | 0.1 max | 4.0e-11 | 4.2e-20 | 5.4e-13 | 3.0e-22 |
| smallest non-overlap gap (ns) | 3 min | 4.299 | 5.354 | 3.639 | 4.646 |
| widest non-overlap span (ns) | 15 max | 4.8 | 5.67 | 4.145 | 5.114 |
| early lead (ns) | 2 min | 4.497 | 4.412 | 3.707 | 3.755 |
| p1 period error (%) | 1 max | 0.0016 | 0.003 | 0.0002 | 0.0068 |

THD of a 0.6 Vpp 100 kHz tone at ss, 1.62 V, -40 C with the passives low, the corner with the least output
swing: -63.0 dBc (limit -50 dBc).

Every figure is met. The noise estimate is highest at ss, 1.62 V, 125 C with the passives low (276.9 uVrms),
where the constant-gm current is largest and the capacitors are smallest. That case is a row of
signoff/noise_hot.toml, which CI runs, together with ff at 1.62 V and 125 C with the passives low (265.5
uVrms) and tt at 1.62 V and 125 C (248.5 uVrms). The lowest margin is the termination amplifier's
differential loop at ss, 1.62 V, -40 C with the passives low (65.1 degrees).

## THD at the largest state swing

The design script's swing check puts the largest swing of every state near the passband edge, with x3 at
0.58 V differential at 39.9 kHz. We ran a 0.6 Vpp differential 40 kHz tone through 1 kOhm per side
(benches/thd40.sp, 109 us, the 50 us record of two whole periods starting 50 us after the tone) at ss_cold
and at ss, 1.62 V, 125 C with the passives low, where bl_ota keeps the least gain at full swing
(`signoff run crossings/thd_edge.toml`, bl_sec1 drawn and extracted, run by `make crossings` on commit
8149e68).

| figure | limit | ss, 1.62 V, -40 C, passives high | ss, 1.62 V, 125 C, passives low |
|---|---|---|---|
| THD, harmonics 2 to 5 (dBc) | -50 max | -55.3 | -67.3 |
| ngspice CPU time (s) | | 214 | 198 |

The row is met at both crossings. The cold corner is the closer one. It is also where the termination
amplifier leaves the most of a step unsettled at the sampling edge (0.447% in the held-p1 step bench), while
the hot corner with the least amplifier gain at full swing passes with 17 dB to spare.

## Input common mode

The port takes an input common mode of 0.7 to 1.1 V. The gain bench at tt with the common mode at both ends
(`signoff sim signoff/botladder.toml gain --corner tt --samples 0 --at vcm=0.7,1.1` on commit 8149e68):

| figure | limit | 0.7 V | 1.1 V |
|---|---|---|---|
| gain minus reference at 60 kHz (dB) | +-0.5 | -0.020 | -0.021 |
| gain minus reference at 120 kHz (dB) | +-0.5 | -0.035 | -0.036 |
| gain minus reference at 240 kHz (dB) | +-0.5 | -0.046 | -0.047 |
| attenuation at 10 kHz re passband (dB) | 34 min | 38.43 | 38.43 |

## Overload

A 100 kHz tone at three times full scale (1.8 Vpp differential) for 20 us, then at full scale, with the
50 us record starting 20 us after the overload ends (`signoff run crossings/overload.toml`, commit 8149e68,
run by `make crossings`). The filter comes back with its full-scale figures, so no amplifier latches and no
cascode stays cut off after full steering.

| figure | limit | tt | ss, 1.62 V, 125 C, passives high |
|---|---|---|---|
| THD after the overload (dBc) | -50 max | -83.4 | -77.3 |
| gain at 100 kHz minus reference after the overload (dB) | +-0.5 | -0.033 | -0.048 |
