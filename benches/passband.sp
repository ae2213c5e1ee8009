botladder passband: tones of 60, 120 and 240 kHz through 1 kohm, whole filter on transistors
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/bl_swn.spice
.include cells/bl_tg.spice
.include cells/bl_ota.spice
.include cells/bl_bias.spice
.include cells/bl_clkdiv_logic.spice
.include cells/bl_clkgen.spice
.include cells/bl_term.spice
.include cells/bl_sec1.spice
.include cells/bl_sec2.spice
.include cells/bl_sec3.spice
.include cells/botladder.spice
.include benches/fixture.spice
.param vdd=1.8
* input common mode, 0.7 to 1.1 V at the port
.param vcm=0.9

* DIVIDER LOGIC
* Built by make logic. The kit's flops on transistors lose or gain toggles under coarse time steps, so the
* long transients run the divider as logic in Icarus and the clock bench runs its transistor netlist.
.model bl_clkdiv_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/bl_clkdiv.vvp"]

* SOURCES
* The gain bench's passband tones alone. Its 67 samples from 18 us are the shortest record on which the fit of
* the tones and the filter's modes gives the gain bench's figures.
vdd VDD 0 {vdd}
vcm cm 0 {vcm}
v60p srcp s1p sin(0 25m 60k 8u)
v120p s1p s2p sin(0 25m 120k 8u)
v240p s2p cm sin(0 25m 240k 8u)
v60n srcn s1n sin(0 -25m 60k 8u)
v120n s1n s2n sin(0 -25m 120k 8u)
v240n s2n cm sin(0 -25m 240k 8u)

xfix VDD outp outn p1 p1b p2 p2b p1e p2e clk_ref en bl_fixture
xdut VDD 0 inp inn outp outn p1 p1b p2 p2b p1e p2e clk_ref en botladder
rsp srcp inp 1k
rsn srcn inn 1k

.tran 10n 52.5u
* KLU runs this circuit about a fifth faster than the default solver.
.options klu
.save v(srcp) v(srcn) v(outp) v(outn) v(p1e) v(vdd)
.control
set num_threads=1
* XSPICE would lower trtol to 1 for the whole circuit, which doubles the run. The divider's events need no
* tighter step, and every measurement checks each clock period. 14 takes a quarter of the iterations of 7 and
* moves the sampled output by 5e-5 of its amplitude at tt, below the solver's own 1e-4.
set xtrtol=14
run
rusage all
set wr_singlescale
set wr_vecnames
wrdata passband.txt v(srcp) v(srcn) v(outp) v(outn) v(p1e) v(vdd)
.endc
.end
