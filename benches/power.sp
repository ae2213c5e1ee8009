botladder power: supply current of the clocked filter with its input at common mode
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
* the filter has its own supply source so that the drivers of the bench are not counted
vdd VDD 0 {vdd}
vdut VDUT 0 {vdd}
vcm cm 0 0.9

xfix VDD outp outn p1 p1b p2 p2b p1e p2e clk_ref en bl_fixture
xdut VDUT 0 inp inn outp outn p1 p1b p2 p2b p1e p2e clk_ref en botladder
rsp cm inp 1k
rsn cm inn 1k

.tran 5n 30u 0 1n
* Gear integration and a 1 ns step limit: with coarser steps the divider's flops can lose or gain a toggle.
.options method=gear
.save i(vdut) v(vdut)
.control
set num_threads=1
run
meas tran iavg avg i(vdut) from=20u to=30u
meas tran vsup avg v(vdut) from=20u to=30u
let p_mw = -iavg * vsup * 1e3
if p_mw > 0
  echo "p_mw = $&p_mw"
else
  echo "power: no supply current measured"
end
.endc
.end
