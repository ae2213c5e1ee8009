# Non-overlap gap under 3 ns at ff, -40 C

## What happened
The clocks bench (benches/clocks.sp, whole filter with the next stage, edges at half the supply) reads a
smallest gap of 2.84 ns at ff_cold against the 3 ns design target. tt reads 3.79 ns, ss_hot 4.87 ns and
ss_cold 6.21 ns. The early lead holds at every corner (2.19 ns at ff_cold).

## Cause
The gap is set by one poly resistor into a MIM capacitor in bl_clkgen, and at ff_cold with passives low
that delay is shortest. The estimated clock wire loads are not the cause: with them removed from the top
level the same corner reads 2.70 ns (a scratch run of the same deck).

## Fix
The delay resistor in bl_clkgen went from l=48 to l=59 (about 49 to 60 kOhm at tt). The clocks bench
then reads a smallest gap of 3.36 ns and an early lead of 2.63 ns at ff_cold, and a widest gap of
7.51 ns at ss_cold (signoff sim of signoff/blocks.toml, bench clocks, before the amplifier redesign).
A first step to l=53 gave 3.06 ns at ff_cold, too close to the row.
