# botladder

botladder is a third-order, 0.5 dB Chebyshev switched-capacitor high-pass ladder filter on SKY130 for the
baseband of a low-IF receiver. It removes DC offset and flicker noise ahead of the channel filter. The
passband edge is 40 kHz, the clock is 2 MHz in two phases, and the supply is 1.62 to 1.98 V over -40 to
125 C. The resistive terminations of the ladder are realised by one delay-free termination amplifier,
which forms the terminated output afresh in every p1 from the input and the three held states, with no
half-clock delay in the loop. That amplifier is the core of the design.

## Block diagram

```
             clk_ref 4 MHz      en
                  |              |
           +------v------+  +----v-----+
           | bl_clkdiv   |  | bl_bias  |---- vbp vbpc vbnc vbn, vcmi, vcmo
           | (logic, /2) |  +----------+
           +------+------+
                  | 2 MHz
           +------v------+
           | bl_clkgen   |---- p1 p1b p2 p2b p1e p2e (non-overlapping, early phases, exported)
           +-------------+

  inp,inn ---> bl_term ---y---+---> bl_sec1: x1 += y/2 and x2 terms, in p1
                ^  ^  ^       |
                |  |  |       +---> bl_sec3: x3 += y/2 term, in p1 ---x3---> bl_sec2: x2 += x3 term, in p2
                |  |  |       |
                x1 x2 x3      +---> outp, outn (y, sampled at the fall of p1e) ---> next stage
        (held section outputs; x1 and x3 through capacitors charged in p2)
```

| cell | what it is |
|---|---|
| bl_term | delay-free termination amplifier: one input set active in p1, a hold capacitor in p2 |
| bl_sec1, bl_sec2, bl_sec3 | lossless integrator sections holding the ladder's states x1, x2, x3; bl_sec1 is drawn (layout/bl_sec1.tcl) |
| bl_ota | fully differential folded cascode, pfet_01v8_lvt input pair, lvt sinks at 1.25 times the tail, 1.98 pF per k on each output in the sections, switched-capacitor CMFB; in bl_term k=3.5 with its sinks at 1.075 times the tail, 55 units of output load and a 1000 um, L=0.35 input pair, k=1 in the sections |
| bl_bias | cascode constant-gm reference with start-up, vcmi and vcmo |
| bl_clkgen | non-overlap generator with early phases and complements, on transistors |
| bl_clkdiv | divide-by-2 of clk_ref with a synchronous release of en (SystemVerilog; kit cells in the clock bench, the same netlist as logic in Icarus in the long transients) |
| bl_tg, bl_swn | signal transmission gate and virtual-ground switch, each sized by a parameter (6 um virtual-ground switches in bl_term's p1 branches) |
| botladder | top level |

## Results

The figures below were made by `signoff run` in `.ci/run` on a clean clone of commit 4b5f82d, with an empty
HOME and ../shared beside it (811 s of wall time and 63.0 CPU-minutes on 8 cores). The whole-filter rows
(gain, passband, thd, power), the pm, noise and step benches and the error model run with bl_sec1 drawn and
extracted (capacitance only, its parallel devices merged with m=mult); the other blocks are schematics with
junction areas and wire loads taken from the drawn section's extraction. Noise is an estimate from .noise plus
kT/C. Corners: tt (1.8 V, 27 C), ss_hot (1.62 V, 125 C, passives high), ss_cold (1.62 V, -40 C, passives
high), ff_cold (1.98 V, -40 C, passives low).

| figure | limit | tt | ss_hot | ss_cold | ff_cold | source | status |
|---|---|---|---|---|---|---|---|
| gain minus reference at 60 kHz (dB) | +-0.5 | -0.020 | -0.024 | -0.018 | -0.028 | extracted | met |
| gain minus reference at 120 kHz (dB) | +-0.5 | -0.035 | -0.051 | -0.038 | -0.040 | extracted | met |
| gain minus reference at 240 kHz (dB) | +-0.5 | -0.046 | -0.066 | -0.056 | -0.049 | extracted | met |
| passband deviation, 10 mismatch runs at tt, passband bench (dB) | +-0.5 | -0.050 to -0.019 | | | | extracted | met |
| passband deviation, worst corner (dB), stretch | 0.2 max | | 0.066 | | | extracted | met |
| attenuation at 10 kHz re measured passband (dB) | 34 min, tt | 38.43 | | | | extracted | met |
| phase margin, termination amplifier, DM / CM (deg) | 55 min | 76.3 / 87.7 | 70.9 / 84.2 | 67.4 / 83.7 | 79.0 / 89.5 | schematic | met |
| phase margin, sections, worst DM / CM (deg) | 55 min | 87.4 / 87.6 | 87.6 / 87.1 | 87.7 / 85.5 | 87.1 / 87.7 | sec1 extracted | met |
| phase margin, drawn section alone, DM (deg) | 55 min | | | | 87.1 worst | extracted | met |
| THD, 0.6 Vpp at 100 kHz (dBc) | -50 max | -83.2 | -77.5 | -58.6 | -95.2 | extracted | met |
| output noise 1 kHz to 1 MHz, estimate (uVrms) | 300 max | 207.9 | 234.8 | 186.8 | 193.8 | extracted | met |
| of which kT/C / OTAs (uVrms) | | 145.1 / 148.9 | 153.4 / 177.8 | 117.4 / 145.3 | 139.9 / 134.1 | extracted | |
| output noise at 125 C and 1.62 V: ss, passives low / ff, passives low / tt (uVrms) | 300 max, own rows | 276.9 / 265.5 / 248.5 | | | | extracted | met |
| supply power (mW) | 2.5 max, tt | 2.470 | | | | extracted | met |
| held-p1 step, 50 mV, unsettled at the sampling edge (%) | 0.5 max, own row | 0.105 | 0.312 | 0.447 | 0.040 | extracted | met |
| held-p1 step, 0.6 V, unsettled at the sampling edge (%) | 1.5 max, own row | 0.110 | 0.325 | 0.484 | 0.043 | extracted | met |
| model minus transistors at 60 / 120 / 240 kHz (dB) | +-0.3, tt | -0.011 / -0.021 / -0.026 | | | | model against extracted | met |
| share of the deviation the model gives, 120 / 240 kHz | 0.8 to 1.2, own rows, tt | 1.59 / 1.58 | | | | model against extracted | open |
| model passband yield, 0.2% capacitor mismatch (%), stretch | 99 min | 100.0 | | | | model | met |
| divider bench: failed checks / unknown outputs | 0 / 0 | 0 / 0 | | | | RTL and gate netlist | met |
| divider flow: slack slow / fast, 5% derate (ns); violations | 0 min; 0 | 0.598 / 0.145; 0 | | | | routed layout | met |
| bias reference current after 1 us and 1 ms ramps (uA) | 1 min | 9.85 | 10.31 | 6.83 | 9.46 | schematic | met |
| smallest non-overlap gap / early lead (ns) | 3 / 2 min, own rows | 4.33 / 3.95 | 5.51 / 6.12 | 7.07 / 6.04 | 3.26 / 2.62 | schematic | met |

The termination amplifier settles within the sampling window at every corner. A held-p1 step bench
(benches/step.py, the whole filter held in p1 with the source stepped through 1 kOhm) leaves 0.447% of a
50 mV step at the sampling edge at ss, -40 C, its worst corner. The amplifier is k=3.5 with a 1000 um, L=0.35
input pair, its p1 switches are sized for their branches, and bl_ota's tail cascode runs at the PMOS
cascodes' current density (doc/failures/term_settling.md, doc/failures/ota_tail_margin.md). Its sinks run at
1.075 times the tail instead of 1.25, which puts 16% more of the same supply current into the input pair, and
that speed carries 55 load units on each output. Without them the network's switches leave the output bare
above about 100 MHz, where the cascodes' noise would dominate y's (doc/failures/noise_hot_passives_low.md).
The worst passband deviation is 0.066 dB at ss_hot, so the 0.2 dB stretch row is met, and the supply power
at tt is 2.470 mW, inside the 2.5 mW limit with little to spare.

The noise estimate is each OTA's .noise in the whole filter with its switches held, sampled at the end of
each phase and carried through the network, plus the kT/C of every switched capacitor at the corner's own
cap_mim_m3_1 capacitance (15.02 fF for the unit with the passives low, 18.00 fF nominal, 21.36 fF high). The
sign-off corners pair 125 C with slow transistors and high capacitance, the quietest pairing for this row,
so signoff/noise_hot.toml holds the estimate to 300 uVrms at the three loudest corners that the ranges allow
at 125 C. The highest is 276.9 uVrms at ss, 1.62 V with the passives low, of which kT/C gives 182.9 and the
amplifiers 208.0 (the termination amplifier 182.9 at y). The kT/C leaves out the top-plate wiring that each
switched capacitor samples with it (design review R43).

The error model follows the transistors to 0.026 dB at tt, but it gives about 1.58 times their deviation at 120
and 240 kHz, where the transistors deviate by only 0.035 to 0.046 dB. The project's own share rows are
therefore open in signoff/pending, and the model's finite-gain term is the one to look at. At the other
corners the model is in doc/datasheet.md. The planted faults are: a start-up pull-up on the wrong enable
(bias_startup), the divider's enable without its synchroniser (logic_bench), a via at a crossing in the
drawn section (LVS) and a short constant-gm resistor, which moves every amplifier the model reads and is
caught by the power row. The earlier fault on the NMOS cascode bias, aimed at model_60k, is no longer
caught, because the model now follows its gain drop; it stays listed in signoff/pending as a miss.
signoff/pending, which CI prints, also lists the blocks and the fifth-order filter not built yet.

The sign-off costs 63.0 CPU-minutes, against about 200 in the clean-clone run of be0a1bf that the design
review reports (R45). The drawn section is simulated from signoff's extraction with its parallel fingers and
unit capacitors merged (layout/merge_extracted.py, m=mult, so that a merged device keeps its fingers'
mismatch), the long transients take clk_ref from a source with the kit inverters' edges and delay, their
solver runs at xtrtol=14 (thd stays at 7), and the ten mismatch samples run the passband bench, 52.5 us with
the passband tones alone. Each change was checked at tt against a run at reltol=5e-4, and none moved the
sampled output by more than the solver's own 1e-4 (doc/failures/gain_transient_cpu.md). In that CI run one
gain transient took 148 CPU-s at tt and 388 at ff_cold, and a passband sample 59 to 75 s. The gain transient
at tt takes as many time points and iterations as before the noise fix (47,762 and 170,085, against 47,756
and 169,944 for the circuits of cef31a9 run the same day, which took 181 CPU-s), so the CPU figures move with
the machine rather than the circuit. Spread over two cores, the CPU total is 32 minutes, the least that a
machine of two cores would need of CI's 120.

The crossings of the ranges that CI does not run, both ends of the input common mode, a recorded overload and
THD at 40 kHz, where the states swing most, are in doc/crossings.md. doc/response.png, doc/thd_spectrum.png
and doc/noise_breakdown.png are drawn from that run by benches/plots.py (`make plots`), and
doc/bl_sec1_layout.png from the built GDS by layout/snapshot.py (`make layout-png`). The drawn bl_sec1 covers
110,765 um^2 (signoff's bl_sec1.area_um2 in that run), and its capacitance-only extraction (`make wire-loads`,
build/layout/bl_sec1_extracted.spice) puts 874 fF of wiring on vgp and 877 fF on vgn, 252 fF of it from one to
the other. doc/datasheet.md has the rest of the figures.

## Divider layout flow

bl_clkdiv goes through the kit's stock OpenROAD flow (OpenROAD-flow-scripts at $FLOW_HOME, platform sky130hd)
to a routed block. benches/flow.py runs the flow with flow/config.mk and flow/constraint.sdc in a fresh work
folder (build/flow, or the bench's own folder under signoff), then times the routed design and counts its
violations. The flow repairs at two corners, slow (ss, 1.60 V, 100 C) and fast (ff, 1.95 V, -40 C), which are
the kit's nearest Liberty views to the ends of our supply and temperature ranges. The constraints derate
every cell and net delay by 5% early and late. The routed design is then timed in one openroad session for
each corner, with that corner's Liberty alone and the flow's extracted SPEF, which has one typical RC.

| figure | limit | value |
|---|---|---|
| worst of setup and hold slack, slow corner (ns) | 0 min | 0.598 (hold, with setup at 23.174) |
| worst of setup and hold slack, fast corner (ns) | 0 min | 0.145 (hold, with setup at 24.233) |
| violations | 0 max | 0 |

The violations are the detailed router's DRC errors, antenna nets, unrouted nets, drivers whose loads the
extraction does not reach, and max slew, capacitance and fanout violations at both corners. These figures
were made by `signoff sim signoff/botladder.toml flow --corner tt` on commit 2c025df, which took 71 s with
the flow on two threads (`make flow` runs the same script). The flow's KLayout DRC of the final GDS (`make
drc` of the flow) is not part of the bench. Run once on a layout of the same flow settings, it reported no
marker. The flow needs OpenROAD on the path and OpenROAD-flow-scripts at $FLOW_HOME, and `.ci/run` checks
both.

## Why there are no MLDD sections

The specification names modified lossless discrete differentiator (MLDD) sections, the building block of
"A New Transformation and Design Technique for Switched Capacitor High Pass Ladder Filters" (M.S. thesis,
1987, Section 3.3 and Chapter 4). We do not use them, because an MLDD ladder is unstable at this clock
ratio. Two MLDD sections in a loop have the loop gain K z^-1 (1 - z^-1)^2 / (1 + z^-2)^2, which equals -K at
z = -1. Here K = P1 P2 = 9.90 x 14.41 = 142.6, and the characteristic polynomial
z^4 + 142.6 z^3 - 283.2 z^2 + 142.6 z + 1 has a real root at z = -144.6, a mode that grows 145 times per
clock. With the terminations added, the worst pole stays between |z| = 287 and 297 for every termination
timing the design script tries. An MLDD ladder needs K < 1, which means a clock below about four times the
passband edge. The design script computes P1 and P2 from the prototype and rejects an MLDD network at
these frequencies (`python3 -m design --topology mldd` exits non-zero), and a unit test holds it to that.

The filter instead keeps the ladder's three states in lossless integrator sections. The termination
amplifier forms y = Vin - x1 - x2 - x3 in p1, x1 and x3 integrate at the end of p1 and x2 at the end of
p2. The network's six capacitor ratios are set so that its poles sit on the poles of the bilinear
reference; the fit then puts the termination's weight into x2 at zero, so nothing reads y in p2 and the
amplifier only holds y there. doc/design_review.rst records that change and its review.

## Divider logic

Yosys synthesises bl_clkdiv to sky130_fd_sc_hd cells (rtl/synth.tcl), and rtl/netlist_to_spice.tcl turns
the gate netlist into cells/bl_clkdiv.spice with Yosys's own write_spice. The cells are read as stubs in
the pin order of the kit's SPICE subcircuits, VPWR and VPB are tied to VDD and VGND and VNB to VSS, and a
short step puts the supplies first in the port list and adds 2 fF on every signal net. The step stops on an
unconnected input, an output tied to a supply and net names that differ only in case. `make logic-check`
fails when the committed file is not the one that the RTL gives.

The logic bench (bench `logic`, `make logic-bench`) synthesises the RTL afresh and runs two testbenches
in Icarus, each on the RTL and on the gate netlist with the kit's functional cell models and unit delays:

- tb/bl_clkdiv_tb.sv compares clk_div with the reference model (tb/bl_clkdiv_model.sv) at every edge of
  clk_ref, over 400 enable episodes drawn from a fixed seed. Releases fall 1 ps, 100 ps or 1 ns either
  side of a rising edge or anywhere in the cycle, and enable pulses last 1 ps to 2 ns, about 1 to 4
  cycles (around the first toggle) or 5 to 40 cycles.
- tb/bl_clkdiv_reset_tb.sv starts with en unknown and the clock running, asserts en low with the clock
  stopped, and samples clk_div every nanosecond from then on, through a release between edges, a reset
  in mid-cycle and a release 1 ps ahead of a rising edge. Every sample must be 0 or 1, and 0 while en is
  low. The output must be unknown before the first reset, and must run after each release.

The bench prints `failures` (failed checks of all four runs) and `unknown_outputs` (unknown samples of
the two reset tests). No release is placed exactly on a clock edge, where the functional models race, and
metastability of the synchroniser is beyond what they can show. A fall of en less than 5 ns ahead of an
edge is moved to 1 ps after it, so that the unit delays have settled at the next check.
`signoff sim signoff/botladder.toml logic --corner tt` printed failures = 0 and unknown_outputs = 0
(11,304 checks in each self-check run and 5,280 in each reset test). With the planted fault
tests/faults/clkdiv_enable_unsynchronised.patch applied to a copy, the same bench printed failures = 1168.

## Ports

| port | dir | description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| inp, inn | in | differential input, 0.6 Vpp full scale, common mode 0.7 to 1.1 V, source up to 1 kOhm per side |
| outp, outn | out | differential output y, sampled by the next stage at the falling edge of p1e, common mode vcmo (VDD/2), load up to 2 pF per side |
| p1, p1b | out | phase 1 and its complement; bl_term's feedback opens on the fall of p1, after the sampling edge |
| p2, p2b | out | phase 2 and its complement; the next stage resets in p2 |
| p1e | out | early phase 1, falls at least 2 ns before p1; the next stage samples y on its falling edge |
| p2e | out | early phase 2, falls at least 2 ns before p2 |
| clk_ref | in | 4 MHz CMOS reference |
| en | in | high runs; low powers down the bias and holds the divider in reset |

## Use

```
make sim      # the acceptance transient at typical, plotted against the reference (build/sim/gain_tt.png)
make test     # unit tests, then signoff run on every configuration in signoff/, then signoff/pending
make design   # the design script's report: capacitors, poles, swing, kT/C, loads
make logic    # synthesise bl_clkdiv, write cells/bl_clkdiv.spice and compile it for Icarus
make logic-bench  # the divider's self-checking testbench and reset test, on the RTL and the gate netlist
make layout   # draw bl_sec1 with Magic (build/layout/bl_sec1.gds); make layout-png renews doc/bl_sec1_layout.png
make extracted  # signoff's extraction of bl_sec1 with its parallel devices merged, m=mult (build/layout/bl_sec1_merged.spice)
make wire-loads  # extract bl_sec1 and write the undrawn blocks' wire loads into their cells
make crossings  # outside CI: the short benches at the crossings of the ranges, and the overload run
make flow     # the divider through the OpenROAD flow, timed at its slow and fast corners
make model-corners  # outside CI: the error model at every corner
make plots    # the datasheet's plots from the run that make test leaves in build/signoff/botladder
```

Both commands were tried as a new user would, each on its own fresh clone with an empty HOME and ../shared
beside it. `make sim`, on commit 4b5f82d, builds the logic, the layout and the merged extraction, then runs
the gain transient at tt and plots it: 156 s of wall time. `make test` ran inside `.ci/run`, which took 811 s
in all. It exits 0 when every configuration is PASS or OPEN, and prints signoff/pending last.

The tested load on each exported phase is the next stage's switches plus wire, about 0.1 pF.

The project needs ngspice, Yosys, Icarus Verilog, Magic, netgen, KLayout, OpenROAD and the `signoff`
command on the path, the sky130A kit under $PDK_ROOT, OpenROAD-flow-scripts under $FLOW_HOME, and Python 3
with numpy, scipy, matplotlib and pytest (`.ci/run` installs the Python packages and checks the rest).
`signoff` is the project's sign-off tool: it runs the benches at the corners of the locked limits and judges
every row. Its last line is the verdict, and only SIGNOFF PASS is signed off.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one block a file, hand-written SPICE; cells/bl_clkdiv.spice is generated by `make logic`, cells/bl_clkdiv_logic.spice runs that netlist as logic, and the WIRE LOADS sections of bl_term, bl_sec2 and bl_sec3 are generated by cells/wire_loads.py (`make wire-loads`) |
| rtl/ | bl_clkdiv.sv and the Yosys scripts for synthesis and the SPICE netlist |
| tb/ | the divider's testbenches and reference model |
| flow/ | the divider's OpenROAD flow configuration, its constraints and the timing and routing scripts run after it |
| design/ | the design script: prototype, network, capacitors, noise, MLDD check, and the error model |
| benches/ | ngspice decks and their measurement scripts |
| layout/ | the Magic script of bl_sec1, the extraction script, the merge of parallel devices in signoff's extraction, and the generator of its picture |
| signoff/ | the sign-off configurations (botladder, bl_sec1, blocks, noise_hot), the copies of the locked limits, and the pending list |
| crossings/ | configurations run by `make crossings`, outside CI |
| tests/ | unit tests, test cases and planted faults |
| doc/ | design review, datasheet, notes on design failures |
