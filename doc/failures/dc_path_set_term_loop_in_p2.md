# Bench DC path set the termination amplifier's loop in p2

## What happened
The error model reads each amplifier's DC loop gain from the same phase networks that the pm bench builds.
With the bench as it was, bl_term's loop gain in p2 at 1 kHz read 56.9 dB, 22 dB more than its capacitors
allow (72 fF of hold capacitor against about 1.3 pF at the virtual ground), and its phase dipped to
-142 degrees near 1 MHz. The pm bench's worst termination margin, 62.1 degrees at tt in p2 (61.1 at
ff, -40 C), came from that dip.

## Cause
The held-phase benches give every virtual ground a 1 MOhm DC path to vcmi, driven with the amplifier's own
differential output. In p1 the node carries about 20 pF and the path is negligible above a few tens of kHz.
In p2 the node carries only the hold capacitor and the amplifier's input, so up to about 1 MHz the resistor,
not the 72 fF capacitor, closed the loop, at a feedback factor near one.

## Fix
Each DC path now has 1 GH in series (benches/environment.py). The inductor is a short in the operating
point, so the bias is the same, and opens the path above a few mHz in the AC analyses. The seed run that
finds the operating point keeps the plain resistor, because it needs the path within its 200 us. At tt
the termination amplifier's p2 loop now reads 34.6 dB at 1 kHz, crosses over at 3.24 MHz with 90.1 degrees,
and its worst differential margin is 90.07 degrees (signoff sim of the pm bench at tt). The earlier choice
of 4 hold units (term_open_loop_in_p2.md) was judged on the old bench, and its margins there were
pessimistic.
