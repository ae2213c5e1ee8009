# Crossings of the ranges

The sign-off corners take slow transistors with high passives hot and cold and fast ones with low passives
cold. The ranges also allow the crossings below, which CI does not run. We ran the shortest bench of each
block once at each of them with `make crossings` (signoff run of crossings/crossing_blocks.toml and
crossings/crossing_thd.toml on commit d867de1, schematic, the drawn section extracted where the bench takes
it). The blocks configuration was run again on commit 7f98006, after the held-phase benches' DC path was
opened for AC (doc/failures/dc_path_set_term_loop_in_p2.md). The table's rows are from that run, except
THD below, which is from the first; the bias and clock rows came out the same in both. The rows are the limits of the sign-off rows and of the blocks configuration.
These crossing figures predate the resized termination amplifier, the wider tail cascode and the wire loads
taken from the drawn section, and were not run again on them.

| figure | limit | ff, 1.62 V, 125 C | ff, 1.98 V, -40 C, passives high | ss, 1.62 V, 125 C, passives low | ss, 1.62 V, -40 C, passives low |
|---|---|---|---|---|---|
| phase margin, termination amplifier, DM (deg) | 55 min | 90.5 | 89.95 | 90.44 | 90.36 |
| phase margin, termination amplifier, CM (deg) | 55 min | 87.06 | 86.71 | 85.96 | 83.93 |
| phase margin, sec1, DM (deg) | 55 min | 88.79 | 88.58 | 89.22 | 89.32 |
| phase margin, sec1, CM (deg) | 55 min | 88.4 | 88.0 | 87.87 | 86.21 |
| phase margin, sec2, DM (deg) | 55 min | 87.33 | 87.37 | 87.3 | 87.72 |
| phase margin, sec2, CM (deg) | 55 min | 88.09 | 87.79 | 87.54 | 85.94 |
| phase margin, sec3, DM (deg) | 55 min | 88.45 | 87.77 | 90.0 | 91.59 |
| phase margin, sec3, CM (deg) | 55 min | 87.86 | 87.45 | 87.25 | 85.56 |
| output noise, estimate (uVrms) | 300 max | 248.7 | 178.7 | 263.8 | 203.1 |
| reference current after both ramps (uA) | 1 min | 10.33 | 6.226 | 17.02 | 10.52 |
| start-up leg current after settling (uA) | 0.1 max | 4.0e-11 | 4.2e-20 | 5.4e-13 | 3.0e-22 |
| smallest non-overlap gap (ns) | 3 min | 4.367 | 5.415 | 3.716 | 4.707 |
| widest non-overlap span (ns) | 15 max | 4.731 | 5.638 | 4.092 | 5.084 |
| early lead (ns) | 2 min | 4.503 | 4.422 | 3.707 | 3.762 |
| p1 period error (%) | 1 max | 0.003 | 0.0012 | 0.002 | 0.0018 |

THD of a 0.6 Vpp 100 kHz tone at ss, 1.62 V, -40 C with the passives low, the corner with the least output
swing: -66.8 dBc (limit -50 dBc).

Every figure is met, so no crossing case was added as a row of a configuration of our own. The first run
read the termination amplifier's differential margin at ff, 1.62 V, 125 C as 57.5 degrees, under the 60
degrees we aim for; that dip came from the bench's DC path, and the second run reads 90.5 degrees there and
89.95 at worst. The lowest margin is now the termination amplifier's common-mode loop at ss, 1.62 V, -40 C
(83.9 degrees). The noise estimate is highest at ss, 125 C with the passives low (263.8 uVrms), where the
constant-gm current is largest and the capacitors are smallest.

## THD at the largest state swing

The design script's swing check puts the largest swing of every state near the passband edge, with x3 at
0.58 V differential at 39.9 kHz. We ran a 0.6 Vpp differential 40 kHz tone through 1 kOhm per side
(benches/thd40.sp, 109 us, the 50 us record of two whole periods starting 50 us after the tone) at ss_cold
and at ss, 1.62 V, 125 C with the passives low, where bl_ota keeps the least gain at full swing
(`signoff sim crossings/thd_edge.toml thd40 --corner C -j 1`, bl_sec1 drawn and extracted, also run by
`make crossings`). The first run, on commit 99582ba, had the termination amplifier before it was resized.
The second is on commit f7e5f88, the design of the README's figures.

| figure | limit | ss, 1.62 V, -40 C, passives high | ss, 1.62 V, 125 C, passives low |
|---|---|---|---|
| THD, harmonics 2 to 5, on f7e5f88 (dBc) | -50 max | -54.8 | -67.2 |
| ngspice CPU time, on f7e5f88 (s) | | 719 | 680 |
| THD on 99582ba (dBc) | -50 max | -48.1 | -66.3 |
| second / third / fourth / fifth harmonic on 99582ba (dBc) | | -80.8 / -52.9 / -80.5 / -49.9 | -113.4 / -66.7 / -102.2 / -77.1 |
| gain at 40 kHz on 99582ba (dB), reference -0.50 | | +0.61 | -0.38 |

The row is met at both crossings on the settled design. On 99582ba it missed at ss, -40 C with -48.1 dBc:
the gain at 40 kHz read 1.1 dB above the reference there, so every state was about 1.1 dB larger than the
design script allows, and the distortion was odd and mostly fifth order, while the hot corner with the
least amplifier gain passed with 16 dB to spare. The termination amplifier then left 3.7% of a step
unsettled at the sampling edge at ss, -40 C; with it resized the same run reads -54.8 dBc. The bench does
not print the harmonics one by one, so they are given for the first run only.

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
