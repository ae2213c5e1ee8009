botladder power: supply current of the clocked filter with its input at common mode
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
* The filter has its own supply source, so that the drivers of the bench are not counted. The divider runs
* as logic here and draws nothing from it (three flops and a gate at 4 MHz).
vdd VDD 0 {vdd}
vdut VDUT 0 {vdd}
vcm cm 0 0.9

xfix VDD outp outn p1 p1b p2 p2b p1e p2e clk_ref en bl_fixture
xdut VDUT 0 inp inn outp outn p1 p1b p2 p2b p1e p2e clk_ref en botladder
rsp cm inp 1k
rsn cm inn 1k

.tran 10n 30u
* KLU runs this circuit about a fifth faster than the default solver.
.options klu
.save i(vdut) v(vdut) v(p1e)
.control
set num_threads=1
* as in the gain bench; 7 and 14 read the same power at tt
set xtrtol=14
run
meas tran iavg avg i(vdut) from=20u to=30u
meas tran vsup avg v(vdut) from=20u to=30u
meas tran high max v(p1e) from=20u to=30u
let half = high / 2
meas tran period trig v(p1e) val=$&half fall=30 targ v(p1e) val=$&half fall=31
let p_mw = -iavg * vsup * 1e3
* A divider that lost a toggle would read low, so the clock period is checked first.
if abs(period - 500n) > 10n
  echo "power: p1e period is $&period s, not 500 ns"
else
  if p_mw > 0
    echo "p_mw = $&p_mw"
  else
    echo "power: no supply current measured"
  end
end
.endc
.end
