# Divider loses or gains a toggle in the filter transients

## What happened
The whole-filter gain transient at ff, 1.98 V and -40 C did not finish in the sign-off tool's 25 minutes.
A short run showed why: p1 never rose, every OTA output sat at VDD, and the two synchroniser flops of
bl_clkdiv (sky130_fd_sc_hd__dfrtp_1) fell back to 0 at each falling edge of clk_ref with en high, so
clk_div never toggled. With Gear integration the ff run passed, but a later sign-off run showed two
more cases at tt: one mismatch sample of the gain bench had a 250 ns p1 period, and the thd bench a 1 us
one. Rerun with saved nodes, the toggle flop's output changed on a falling edge of clk_ref.

## Cause
A numerical one. The kit's cell netlists carry no junction areas, so the latch nodes inside the flops
are very light and a coarse step can resolve a latch the wrong way. The failures move or vanish with the
step control: with the trapezoidal rule and a 2 ns step limit the tt mismatch sample above glitched
several times in 61 us, with Gear and a 5 ns limit once in 161 us, and with Gear and a 1 ns limit not at
all. Gear and the 1 ns limit made each whole-filter transient cost 15 to 40 CPU minutes (1,447 s at tt
and 2,532 s at ff, -40 C in the sign-off run of commit ff612f9), and the whole run 54 to 68 minutes.

## What was measured
Short runs of the gain deck (the first 10 or 20 us, one ngspice at a time next to one other run, CPU
seconds per 10 us of simulated time):

| integration | divider | s per 10 us | divider right |
|---|---|---|---|
| Gear, 1 ns step limit | kit cells | 55 | yes |
| Gear, 5 ns limit | kit cells | 44 | glitched once in 161 us before |
| Gear, trtol=1, 5 ns limit | kit cells | 63 | not judged |
| trapezoidal, 5 ns limit | kit cells | 30 at tt | no: at ff, -40 C p1 ran at 250 ns periods, and 30 us took 440 s |
| trapezoidal, 5 ns limit | logic in Icarus | 58 | yes (XSPICE lowers trtol to 1 for the whole circuit) |
| the same with `set xtrtol=7` | logic in Icarus | 32 | yes |
| xtrtol=7 and KLU | logic in Icarus | 26 | yes |
| xtrtol=7 and a 20 ns step | logic in Icarus | 29 | yes |

A tighter truncation error (trtol=1) costs more than the 1 ns limit, so it was not pursued.

## Fix
The long transients (gain, thd, power) run the divider as logic: cells/bl_clkdiv_logic.spice passes
clk_ref and en through one mid-supply threshold into the synthesized netlist of bl_clkdiv, run in Icarus
through d_cosim with the kit's cell models, and drives clk_div back through 6 kOhm (the kit's dfrtp_1 Q).
The decks keep the trapezoidal rule, set xtrtol to 7 and use KLU. The first try used two thresholds,
10% of the supply apart; the enable crossed the band between them at one time point, the flops went
unknown and stayed so, and clk_div sat at half the supply. One threshold fixed it.

The transistor divider is still simulated: the clock bench of the blocks configuration runs the whole
filter with the kit-cell divider at a 0.2 ns step for 4 us at every corner. Every measurement still
checks each period of the sampling phase, so a lost or extra toggle fails the bench.

Gain transients by signoff sim on the first circuit, 119 us each: 227 CPU s at tt, 207 s at ss, 125 C,
567 s at ff, -40 C (before KLU and the 10 ns step), with the same figures as before to 0.0001 dB at tt.

With the drawn section extracted (about 700 more capacitors) and the larger capacitor sets, the gain
transient at ss, 125 C took 422 CPU s alone (signoff sim on commit 3169749) and 711 s inside the clean-clone
CI run, where more simulations ran than the machine has cores. That run took 2,206 s in all.
In the clean-clone run of commit e37cdf1 (1,957 s in all) it took 445 CPU s at ss, 125 C and 1,156 s at
ff, -40 C.
