# Non-overlap gap under 3 ns at ff, -40 C

## What happened
The clocks bench (benches/clocks.sp, whole filter with the next stage, edges at half the supply) reads a
smallest gap of 2.84 ns at ff_cold against the 3 ns design target. tt reads 3.79 ns, ss_hot 4.87 ns and
ss_cold 6.21 ns. The early lead holds at every corner (2.19 ns at ff_cold).

## Cause
The gap is set by one poly resistor into a MIM capacitor in bl_clkgen, and at ff_cold with passives low
that delay is shortest. The estimated clock wire loads are not the cause: with them removed from the top
level the same corner reads 2.70 ns (a scratch run of the same deck).

## Next
The delay resistor of bl_clkgen needs about 10% more length, which widens the gap at ss_cold to about
6.8 ns, still under 15 ns. The row clock_gap_min stays as it is.
