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
A longer delay resistor in bl_clkgen widens the gap at every corner in about the same proportion, so
about 10% more delay would bring ff_cold over 3 ns. The widest gap, 6.51 ns at ss_cold, leaves room under
15 ns. That cell is not changed here, and the row clock_gap_min stays as it is.
