botladder thd: 0.6 Vpp differential 100 kHz tone through 1 kohm, whole filter on transistors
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

* DIVIDER LOGIC
* Built by make logic. The kit's flops on transistors lose or gain toggles under coarse time steps, so the
* long transients run the divider as logic in Icarus and the clock bench runs its transistor netlist.
.model bl_clkdiv_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/bl_clkdiv.vvp"]

* SOURCES
* the tone starts at 8 us and the 50 us record 10 us later
vdd VDD 0 {vdd}
vcm cm 0 0.9
vtonep srcp cm sin(0 150m 100k 8u)
vtonen srcn cm sin(0 -150m 100k 8u)

xfix VDD outp outn p1 p1b p2 p2b p1e p2e clk_ref en bl_fixture
xdut VDD 0 inp inn outp outn p1 p1b p2 p2b p1e p2e clk_ref en botladder
rsp srcp inp 1k
rsn srcn inn 1k

.tran 10n 69u
* KLU runs this circuit about a fifth faster than the default solver.
.options klu
.save v(srcp) v(srcn) v(outp) v(outn) v(p1e)
.control
set num_threads=1
* XSPICE would lower trtol to 1 for the whole circuit, which doubles the run. The divider's events need no
* tighter step, and every measurement checks each clock period. The gain bench's 14 moved the fifth
* harmonic by 1.1 dB and the fourth, near -100 dBc, by 11 dB at ss, -40 C, so this bench keeps 7.
set xtrtol=7
run
rusage all
set wr_singlescale
set wr_vecnames
wrdata thd.txt v(srcp) v(srcn) v(outp) v(outn) v(p1e)
.endc
.end
