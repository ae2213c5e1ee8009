Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had only the specification and the
plan and were asked to break it with worked cases. Findings R1 to R10 come from that review and its second
round on the revised plan. The design script then found that the fitted network needs no termination input
in p2, and that change went through the same kind of review (R11 and R12). R13 to R23 come from the same
kind of review of the first circuit and its benches, and R24 was found while the error model was built.
R25 to R37 come from the review of the signed-off filter with bl_sec1 drawn, R38 to R45 from the review of the
settled filter, and R46 to R50 from the review of the plan that answered it.
Each row names what in this project covers the finding today.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - An MLDD ladder at fs/fp = 50 has loop gain K = 142.6 and a pole at z = -144.6; every termination
       phasing leaves a pole far outside the unit circle.
     - blocker
     - Lossless integrator sections and a delay-free termination amplifier. The design script rejects an
       MLDD network at these frequencies.
     - ``tests/test_design.py`` (MLDD rejected, chosen network's poles inside 0.99); the gain bench at every
       corner.
   * - R2
     - A same-phase termination feeding an MLDD section closed a loop of two amplifiers inside p2, with
       34 to 50 degrees of phase margin.
     - blocker
     - No two amplifiers close a loop inside a phase; the termination amplifier reads moving states only
       through capacitors charged in the other phase.
     - The design script's phase-loop check and its test; the pm bench with the next stage live.
   * - R3
     - The noise budget did not follow from its own capacitor: 306 uV at 27 C and 352 uV at 125 C.
     - major
     - Budget set at 398 K; the capacitors are sized from the network's own kT/C noise transfer.
     - ``tests/test_design.py`` (one switched capacitor gives kT/C); the noise bench at every corner.
   * - R4
     - 250 uA per OTA could not settle the MLDD loads in 200 ns.
     - blocker for power
     - Integrator sections with feedback factors near 0.7; each OTA sized for its own load.
     - The power bench at typical.
   * - R5
     - With the switches held, the phase-margin bench had no operating point.
     - major
     - Each floating node gets a DC path in the bench only; the bench prints every output common mode.
     - The pm bench, which fails when an output common mode is more than 50 mV from vcmo.
   * - R6
     - The sign-off run would not fit 30 minutes.
     - major
     - Short records, one whole-filter transient held to a few CPU-minutes, faults aimed at short benches.
     - ``.ci/run`` prints its run time; the gain bench prints its CPU time.
   * - R7
     - MLDD inner states peaked at 15 to 29 times the input.
     - minor
     - Gone with R1; the states are scaled to peak at 0.70 V differential.
     - The design script's swing check and its test.
   * - R8
     - Moving states fed the termination amplifier inside their own phase, about -1.1 dB in the passband.
     - major
     - x1 and x3 reach y only through capacitors charged from their held outputs in p2.
     - The design script's phase-loop check runs on its branch table, and
       ``tests/test_cells_match_design.py`` reads every capacitor's source, phase, sign and size from the
       netlists in cells/ and holds them to that table; the gain bench.
   * - R9
     - Four correction ratios reached only 0.26 dB.
     - major
     - Six ratios; poles on the reference poles, the rest fitted.
     - ``tests/test_design.py`` (pole placement, 0.01 dB exact and 0.05 dB rounded).
   * - R10
     - Benches loaded the output with 1 pF per side instead of 2 pF.
     - minor
     - Every bench that loads the output uses 2 pF per side.
     - ``benches/fixture.spice`` in the gain, thd and power benches; the pm bench's term loads.
   * - R11
     - With the p2 input set removed, the termination amplifier in p2 has a high feedback factor and almost no
       load, so its loop crosses over 19 to 73 times higher than in p1 (two-pole estimate: 8 to 16 degrees).
     - major
     - In p2 the amplifier holds y on a small capacitor (four units) that was charged to y in p1. Its own input
       capacitance keeps the p2 feedback factor low.
     - The pm bench measures the termination amplifier in p1 and in p2 and reports the worse.
   * - R12
     - Starting each p1 from zero, the settling error acts on the whole of y: up to -0.18 dB at 240 kHz with
       3.95 time constants.
     - major
     - y is held in p2, so p1 starts from the last value. The amplifier does not settle a full-scale step to
       0.1% in 200 ns at ss, 125 C, as first claimed: the held-p1 step bench read 4.4% there on e350f82. With
       the extracted wiring, the amplifier at k=3.5 and the p1 switches resized it reads 0.77% at 200 ns and
       0.35% at the sampling edge (2bce61e) (failure note "Termination amplifier too slow for the sampling edge").
     - The held-p1 step bench (rows step_50mv and step_600mv) and the gain bench at every corner.
   * - R13
     - The phase-margin bench drove every OTA's inputs and every next-stage capacitor from ideal copies of
       vcmo and vcmi, so no amplifier saw its neighbours' real inputs near its crossover.
     - major
     - Each phase's network is the whole filter built from botladder's own cells with one real bias and
       the real next stage; one loop is broken at a time at the loop-break ports (amplifier outputs and
       CMFB nodes apart from the network's nets).
     - The pm bench at every corner; it also prints every output common mode and fails beyond 50 mV.
   * - R14
     - The start-up bench ramped the bias alone with a one-unit replica, and judged only the lowest
       reference current, so a start-up leg that stays on passed.
     - major
     - The bias is ramped at 1 us and 1 ms with four amplifiers and their CMFB as its load.
     - The startup bench at every corner (locked row), and rows of the blocks configuration on every bias
       line, both common-mode references and the start-up leg's current after settling.
   * - R15
     - The next stage never reset, so the termination amplifier supplied only the change in y.
     - major
     - The next stage is a switched-capacitor input, 2 pF per side, reset to its common mode in p2 and
       charged to y in p1.
     - The gain, thd and power benches at every corner and under mismatch; the pm bench in p1.
   * - R16
     - The termination amplifier opened its feedback on the edge on which the next stage sampled.
     - major
     - The top level exports p1e, and the next stage samples y on its fall, while the amplifier's
       feedback stays closed until p1 falls. y is read at that edge.
     - The gain bench at every corner and under mismatch; the clocks bench holds the early lead at 2 ns
       or more.
   * - R17
     - The noise row could not close through the termination amplifier alone: 446.6 uVrms at ss, 125 C,
       with bl_ota's noise factor near 3.7.
     - blocker for the noise row
     - bl_ota's sinks and their bias units are nfet_01v8_lvt at L=4 and the input pair is four times wider;
       each OTA output carries 1.98 pF per k inside bl_ota; the capacitor sets are sized for 170 uVrms of
       kT/C at 398 K (47.7 pF per side), within the power limit. Four recorded attempts in
       ``doc/failures/noise_over_limit.md``.
     - The noise bench at every corner on the whole-filter networks; the crossing runs.
   * - R18
     - The swing limit of 0.9 V differential was not what bl_ota delivers at ss, 125 C with the passives low,
       and the cascode gates came from single small diodes.
     - major
     - The swing limit is 0.60 V differential, where bl_ota keeps 46 dB of gain at ss, 1.62 V, 125 C with
       the passives low, and the states are scaled to 0.58 V; the cascode gates come from two-unit stacks
       whose triode device tracks the sinks' saturation voltage.
     - The design script's swing check and its test; the thd bench at every corner and at ss, -40 C with
       the passives low (crossing run).
   * - R19
     - The folding sinks carried 87.5 uA per k against a 100 uA tail, so full steering cut the cascode off.
     - moderate
     - Sinks at 1.25 times the tail (100 uA per side and k against 80 uA), on low-noise lvt devices at L=4.
     - The gain bench at every corner (start-up from enable and settling each phase); the thd bench at
       full scale; a recorded overload run at three times full scale, outside CI (``doc/crossings.md``).
   * - R20
     - Clock and bias lines carried no wire load, and the gap and early lead were judged at typical only.
     - moderate
     - Estimated wire loads on every clock and bias line at the top level; the clock figures from the
       running filter with its real switch loads at every corner. The delay in bl_clkgen was lengthened
       when the gap read 2.84 ns at ff, -40 C.
     - The clocks bench of the blocks configuration (gap 3 to 15 ns, early lead 2 ns or more, period).
   * - R21
     - The measurement window sat inside the filter's slowest ring (14.5 us), which alone reads +0.2 to
       +0.6 dB at 10 kHz.
     - moderate
     - The record is fitted to the tones plus the filter's own modes (each reference pole as p^k and
       k p^k). A comparison against the reference run from the same start was tried in a numerical study
       first and left 0.1 to 0.6 dB at 10 kHz for pole shifts of 0.0005, because the ring there is larger
       than the tone.
     - ``tests/test_measure.py``: the rings of three moved filters started inside the record move the
       10 kHz figure by less than 0.05 dB; without the modes the same case reads 2.9 dB off.
   * - R22
     - Attenuation was taken against the mean deviation, 0.27 dB generous.
     - minor
     - Attenuation is the mean measured passband gain minus the measured 10 kHz gain.
     - ``tests/test_measure.py`` with deviations that do not cancel.
   * - R23
     - Whole-filter transients cost 15 to 30 CPU-minutes, and the run 54 minutes before the layout.
     - major
     - The long transients run the divider as logic in Icarus (its transistor netlist runs in the clocks
       bench), the trapezoidal rule with XSPICE's trtol override, KLU, and a record that starts 10 us
       after the tones.
     - ``.ci/run`` prints each configuration's time; the gain and thd benches print their CPU time; every
       measurement checks each sampling period.
   * - R24
     - The held-phase benches closed the termination amplifier's p2 loop through their 1 MOhm DC path,
       not through its 72 fF hold capacitor: 22 dB too much loop gain at 1 kHz and a phase dip that read
       61 to 64 degrees of margin where the circuit has 90.
     - moderate
     - Each DC path has 1 GH in series, a short for the operating point and open in the AC analyses; the
       seed run keeps the plain resistor. Found when the error model needed each amplifier's DC loop gain
       in both phases.
     - The model bench prints every loop gain and crossover; the pm bench at every corner
       (``doc/failures/dc_path_set_term_loop_in_p2.md``).
   * - R25
     - At the start of p1 about 3.4 pF that was reset in p2 joins y, and the termination amplifier was still
       0.56% (tt) to 3.29% (ss, -40 C) short of a held-p1 step at the sampling edge, three times one pole.
     - major
     - The held-p1 step bench. With the extracted wiring the amplifier read 9.7% at ss, -40 C. It became
       k=3.5 with one unit of output load and a 1000 um, L=0.35 input pair, with 6 um virtual-ground
       switches and n=3 bottom-plate gates in p1, and bl_ota's tail cascode four times wider. The 50 mV
       step then read 0.11, 0.33, 0.48 and 0.04% at tt, ss_hot, ss_cold and ff_cold, within the 0.5% aim, at
       2.46 mW of supply power at tt (limit 2.5), so no more k is open.
     - Bench ``step`` of the blocks configuration (rows step_50mv and step_600mv at every corner); the
       passband rows and the stretch row; the attempts in ``doc/failures/term_settling.md``.
   * - R26
     - bl_swn was three to five times the resistance its comment gave, so the x2 branch of bl_term had a
       21 ns time constant.
     - moderate
     - bl_swn takes its width as a parameter (1.5 um by default, 0.49 to 1.58 kOhm at vcmi over the
       corners); bl_term uses 6 um where a branch joins the virtual ground in p1. The clock bench was rerun
       for the added gate load (smallest gap 3.24 ns, early lead 2.62 ns, both at ff, -40 C).
     - The step bench and the clocks bench at every corner.
   * - R27
     - The pm bench left out the end of p1, where the termination amplifier is closed by its feedback
       capacitor alone, and said nothing of the common mode at the sampling edge.
     - moderate
     - The end of p1 (p1 high, p1e low) is a third configuration of every amplifier; it is now the
       termination amplifier's worst (71.9 degrees at ss, -40 C). The gain bench prints the output common
       mode at the sampling edges (vocm_sample_mv).
     - The pm bench at every corner; the gain bench.
   * - R28
     - THD was judged only at 100 kHz, where the states are small.
     - moderate
     - A recorded THD run at 40 kHz, where x3 peaks, at ss, -40 C and at ss, 125 C with the passives low:
       -54.8 and -67.2 dBc on the settled design (-48.1 dBc at ss, -40 C before the termination amplifier
       was resized).
     - ``make crossings`` (crossings/thd_edge.toml), figures in ``doc/crossings.md``.
   * - R29
     - The model's agreement could not tell a wrong model from a right one, and moved against the
       transistors over the corners.
     - major for the model
     - y starts each p1 from the charge it shares with the capacitance that joins it (read from the netlists,
       wire loads included) and settles along the measured held-p1 step; the model bench prints the share of
       the transistors' deviation that it gives at 120 and 240 kHz.
     - Rows model_share_120k and model_share_240k at tt (0.8 to 1.2) of the project's own configuration,
       open in ``signoff/pending``; ``make model-corners`` in the datasheet.
   * - R30
     - The model's tests passed swapped signs and factors of two.
     - major for the model
     - Known-answer tests for each term; each mutation that the review listed was made by hand in a copy and
       failed a test.
     - ``tests/test_errors.py`` and ``tests/test_model_bench.py``.
   * - R31
     - The dynamic range divided a typed-in 0.6 Vpp by the noise.
     - moderate
     - The full scale comes from the model network's state peaks against the swing limit, printed with the
       state that limits it (x2).
     - ``tests/test_errors.py`` (a state of doubled gain lowers the range by 6.02 dB).
   * - R32
     - Each virtual ground of bl_sec1 carries about 0.9 pF of wiring and vgp runs beside vgn.
     - major for the layout
     - Left to the drawing of the ladder core, which redraws bl_sec1 to a floorplan.
     - Not covered yet: the next layout's virtual-ground figures.
   * - R33
     - The undrawn blocks' wire loads were ten to a hundred times smaller than the drawn section shows, and
       the noise bench saw no layout.
     - major
     - cells/wire_loads.py writes the wire loads of bl_term, bl_sec2 and bl_sec3 from a capacitance-only
       extraction of bl_sec1, each class of net (virtual ground, top plate, bottom plate, state line) scaled
       by the square root of its units, to ground and to its twin. The noise bench runs the drawn section
       extracted and checks the amplifier's devices it picks out of it.
     - ``make wire-loads-check`` in ``make test``; ``tests/test_wire_loads.py``; the noise row at every
       corner.
   * - R34
     - bl_sec1 is three times the area it needs, and its script is a generator.
     - major for area
     - Left to the drawing of the ladder core.
     - Not covered yet.
   * - R35
     - Nothing guards the common centroid.
     - moderate
     - Left to the drawing of the ladder core (a centroid check in each script and a planted swap).
     - Not covered yet.
   * - R36
     - The differential halves are mirrored only in the array.
     - moderate
     - Left to the drawing of the ladder core.
     - Not covered yet.
   * - R37
     - ``make sim`` failed on a fresh clone, because it depended on neither the layout nor the logic.
     - major for users
     - sim depends on logic and layout.
     - A fresh-clone run of ``make sim`` and ``make test`` with an empty HOME, timed in the README.
   * - R38
     - The error model holds the input still through p1, so it misses the lag of x1 and x3 behind a moving
       y, and gives 1.48 times the transistors' deviation at 120 and 240 kHz.
     - major for the model
     - Left to the next change of the model (a slope term with each section's lag from its own block
       simulation).
     - Not covered yet. The share rows stay open in signoff/pending.
   * - R39
     - The model's held share of a section's lag, the decay of its own settling and its one-phase
       capacitance to the virtual ground are booked wrongly.
     - moderate for the model
     - Left to the next change of the model.
     - Not covered yet.
   * - R40
     - The undrawn blocks' wire loads are artefacts of the first bl_sec1 layout, and bl_term was sized
       against them.
     - blocks the drawing
     - Left to the resizing of bl_term (wiring at a floor, an estimate and a ceiling).
     - Not covered yet.
   * - R41
     - bl_term's margin at the end of p1 rests on that wiring (55 deg at ss, -40 C with a good layout's).
     - blocks the drawing
     - Left to the resizing of bl_term.
     - Not covered yet.
   * - R42
     - The power margin is 1.3% at tt.
     - costs margin
     - Left to the resizing of bl_term.
     - Not covered yet. The power row at tt.
   * - R43
     - The noise estimate's kT/C leaves out the top-plate wiring sampled with each capacitor.
     - costs margin
     - Left to the resizing of bl_term.
     - Not covered yet.
   * - R44
     - bl_term's input pair is one 1000 um finger, which can't be drawn.
     - moderate
     - Left to the resizing of bl_term.
     - Not covered yet.
   * - R45
     - The sign-off took 200 CPU-minutes. Device evaluation of the extracted section's fingers, the
       reference's idle edges through kit inverters, xtrtol=7 and ten mismatch samples on the 119 us record
       cost it, not bl_term's output node.
     - major for CI
     - bl_sec1 simulated merged, clk_ref from a source with the inverters' edges, xtrtol=14 outside the thd
       bench, and the mismatch rows on a 52.5 us passband bench. Each change was checked against a run at
       reltol=5e-4.
     - ``benches/compare_runs.py`` and the runs in doc/failures/gain_transient_cpu.md; the CPU total and wall
       time that ``.ci/run`` prints; the passband bench against the gain bench at tt.
   * - R46
     - Magic's merge writes M with no mult, so a merged device draws one finger's mismatch.
     - major for the mismatch rows
     - layout/merge_extracted.py merges signoff's extraction and writes mult equal to m on every merged
       device, and stops on its own output if one differs.
     - ``tests/test_merge_extracted.py``; the ten-seed comparison in doc/failures/merged_mismatch.md.
   * - R47
     - Magic's own netlist loses the schematic's inner names, and the noise bench summed w without m.
     - moderate
     - The merge starts from ``signoff extract``, which keeps them. The noise and margin benches count m.
     - The noise and model benches on the merged netlist; ``tests/test_pm_noise.py``.
   * - R48
     - The wiring bounds were judged at the wrong ends.
     - major for the sizing
     - Left to the resizing of bl_term (phase margin at the floor and the estimate, step and noise at the
       ceiling, power at the estimate).
     - Not covered yet.
   * - R49
     - The share rows are finer than the solver changes' own effect.
     - moderate
     - The model bench's shares were printed before and after the solver changes.
     - doc/failures/gain_transient_cpu.md (1.476 and 1.478 before, 1.485 and 1.483 after).
   * - R50
     - A lag taken from the whole filter is not a block parameter.
     - moderate
     - Left to the next change of the model.
     - Not covered yet.
   * - R51
     - At 125 C with low MIM capacitance the noise estimate read 326.3 uVrms; kT/C took nominal capacitors.
     - major
     - kT/C at the corner's capacitance; bl_term's sinks at 1.075 times the tail, 55 load units.
     - signoff/noise_hot.toml (276.9 uVrms worst).
