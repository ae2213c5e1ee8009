# THD at ss, -40 C after the capacitor sets grew

## What happened
With the capacitor sets sized for the noise row (termination input 4.4 pF and feedback 5.1 pF per side, about
2.3 times the first circuit's), the thd bench read -47.0 dBc at ss, 1.62 V, -40 C against the
specification's -50 dBc (signoff sim thd at ss_cold). The first circuit had read -54.2 dBc there.

## Cause
In p1 the termination amplifier's loop follows the moving input continuously: the input capacitor charges
from the source through its transmission gate, and the feedback capacitor through another. Each gate's
resistance (up to 4.1 kOhm at ss, -40 C, and varying with the signal) against its capacitor sets a delay of
about 15 ns that depends on the signal, and at 100 kHz that delay shows as distortion in proportion to the
capacitor. Settling of the held inputs is not affected, since their sources stand still in the phase.

## Fix
bl_tg takes a width multiple n, and the four gates of the termination amplifier's input and feedback
capacitors use n=3. The other gates keep n=1. With it the thd bench reads -62.1 dBc at ss_cold (signoff sim
thd at ss_cold).
