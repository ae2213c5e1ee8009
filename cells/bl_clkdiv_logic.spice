.subckt bl_clkdiv VDD VSS clk_ref en clk_div

* INPUTS
* One threshold at mid-supply, so that no input is read as unknown on its way through. An unknown enable
* leaves the flops unknown for good, where real flops would resolve.
.model bl_clkdiv_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p
ain [clk_ref en] [clk_ref_logic en_logic] bl_clkdiv_in

* LOGIC
* The synthesized netlist with the kit's cell models, run in Icarus. The deck defines the model
* bl_clkdiv_logic, because it names the compiled file under the project's build folder.
alogic [clk_ref_logic en_logic] [clk_div_logic] bl_clkdiv_logic

* OUTPUT
* 6 kOhm: the kit's dfrtp_1 Q rises about 5.9 ns per pF at tt
.model bl_clkdiv_out dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
aout [clk_div_logic] [clk_div_drive] bl_clkdiv_out
rout clk_div_drive clk_div 6k

.ends bl_clkdiv
