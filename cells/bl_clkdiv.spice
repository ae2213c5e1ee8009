* Generated from build/logic/bl_clkdiv_synth.v by rtl/netlist_to_spice.tcl (make logic). Do not edit.
.subckt bl_clkdiv VDD VSS clk_ref en clk_div
X0 VSS VSS VDD VDD _1_ _NC0 sky130_fd_sc_hd__conb_1
X1 clk_ref sync_0 en VSS VSS VDD VDD sync_1 sky130_fd_sc_hd__dfrtp_1
X2 clk_ref _1_ en VSS VSS VDD VDD sync_0 sky130_fd_sc_hd__dfrtp_1
X3 clk_ref _0_ en VSS VSS VDD VDD clk_div sky130_fd_sc_hd__dfrtp_1
X4 clk_div sync_1 VSS VSS VDD VDD _0_ sky130_fd_sc_hd__xor2_1
Cw__0_ _0_ VSS 2f
Cw__1_ _1_ VSS 2f
Cw_clk_div clk_div VSS 2f
Cw_clk_ref clk_ref VSS 2f
Cw_en en VSS 2f
Cw_sync_0 sync_0 VSS 2f
Cw_sync_1 sync_1 VSS 2f
.ends
