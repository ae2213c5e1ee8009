# Tail source of bl_ota at the edge of saturation

## What happened
bl_ota's tail source (Xtail, pfet_01v8_lvt, L=2) sat only 26 to 55 mV above its Vdsat over the four
sign-off corners and carried 76.9 uA of its 80 uA per k at tt. Its cascode Xtailc shares the gate vbpc with
the PMOS cascodes of the folding branches, but at W=40 per k and L=0.5 it ran at four times their current
per square. Its gate-source voltage was therefore larger, its source (tails) sat higher, and Xtail was left
with about 0.16 V of Vds.

## Fix
Xtailc is 160 um per k at L=0.5 (8 units of two 10 um fingers in the tail row of bl_sec1), which is the PMOS
cascodes' current per square. tails drops by about 70 to 110 mV, and the tail's margin becomes 99 mV at ss,
-40 C. vbpc and the folding branches are unchanged. The input pair gains a little headroom. The PMOS
cascodes give up 2 to 5 mV of their 390 mV or more, and Xtailc itself keeps at least 250 mV. The tail current
at tt comes to 80.0 uA per k (79.3 uA in the drawn section, where the current is scaled from one finger).

## Margins
Vds - Vdsat in mV, worst of the four amplifiers, both sides and both held phases. The figures come from
`signoff sim crossings/ota_margin.toml ota_margin --corner C -j 2` (benches/ota_margin.py, an operating
point of the whole filter with its clocks held, bl_sec1 drawn and extracted). The figures before the fix were
run on commit 78789a4 and those after it on bdadfd8.

| device | tt before | tt after | ss_hot before | ss_hot after | ss_cold before | ss_cold after | ff_cold before | ff_cold after |
|---|---|---|---|---|---|---|---|---|
| tail source Xtail | 41.3 | 134.4 | 26.2 | 134.3 | 31.2 | 99.0 | 54.9 | 134.8 |
| tail cascode Xtailc | 477.6 | 456.6 | 371.2 | 351.4 | 272.4 | 249.8 | 605.6 | 586.5 |
| input pair | 654.2 | 655.8 | 436.1 | 438.1 | 886.9 | 889.0 | 803.4 | 804.7 |
| PMOS loads | 82.4 | 82.3 | 82.3 | 82.3 | 70.8 | 70.8 | 80.2 | 80.2 |
| PMOS cascodes | 535.8 | 532.7 | 390.8 | 386.3 | 547.5 | 544.6 | 665.1 | 663.0 |
| NMOS cascodes | 613.4 | 616.4 | 437.8 | 442.2 | 609.2 | 612.0 | 763.4 | 765.5 |
| folding sinks | 52.7 | 52.7 | 63.7 | 63.7 | 36.9 | 36.9 | 45.6 | 45.6 |
| CMFB sinks | 54.9 | 52.8 | 67.5 | 64.1 | 39.5 | 37.5 | 46.8 | 45.4 |
| tail current per k, tt and corners (uA) | 76.9 | 80.0 | 80.2 | 83.9 | 52.6 | 55.4 | 74.2 | 76.6 |

The tail row of crossings/ota_margin.toml asks for 50 mV at every corner.

## Still thin
The folding sinks (L=4, gate vbn) keep only 37 mV at ss, -40 C and the CMFB sinks 38 mV. Their Vds is set by
the NMOS cascode gate vbnc in bl_bias, which this fix does not touch. At ss, -40 C the tail current is also
only 55 uA per k, because the constant-gm reference runs low there.
