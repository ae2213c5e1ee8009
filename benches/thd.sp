botladder thd: 0.6 Vpp differential 100 kHz tone through 1 kohm, whole filter on transistors
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/bl_swn.spice
.include cells/bl_tg.spice
.include cells/bl_ota.spice
.include cells/bl_bias.spice
.include cells/bl_clkdiv.spice
.include cells/bl_clkgen.spice
.include cells/bl_term.spice
.include cells/bl_sec1.spice
.include cells/bl_sec2.spice
.include cells/bl_sec3.spice
.include cells/botladder.spice
.include benches/fixture.spice
.param vdd=1.8

* SOURCES
vdd VDD 0 {vdd}
vcm cm 0 0.9
vtonep srcp cm sin(0 150m 100k)
vtonen srcn cm sin(0 -150m 100k)

xfix VDD outp outn p1 p1b p2 p2b p1e p2e clk_ref en bl_fixture
xdut VDD 0 inp inn outp outn p1 p1b p2 p2b p1e p2e clk_ref en botladder
rsp srcp inp 1k
rsn srcn inn 1k

.tran 5n 91u 0 1n
* Gear integration and a 1 ns step limit: with coarser steps the divider's flops can lose or gain a toggle.
.options method=gear
.save v(srcp) v(srcn) v(loadp) v(loadn) v(p1)
.control
set num_threads=1
run
rusage time
set wr_singlescale
set wr_vecnames
wrdata thd.txt v(srcp) v(srcn) v(loadp) v(loadn) v(p1)
.endc
.end
