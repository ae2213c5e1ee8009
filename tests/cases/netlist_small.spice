.subckt small VDD VSS a b en y_0 y_1 q
X0 VSS VSS VDD VDD _1_ _NC0 sky130_fd_sc_hd__conb_1
X1 b _0_ en _1_ VSS VSS VDD VDD stage_1 _NC1 sky130_fd_sc_hd__dfbbn_1
X2 stage_0 VSS VSS VDD VDD _0_ sky130_fd_sc_hd__inv_1
X3 a VDD VSS VSS VDD VDD stage_0 sky130_fd_sc_hd__nand2_1
V0 stage_0 y_0 DC 0
V1 stage_1 y_1 DC 0
V2 stage_1 q DC 0
Cw__0_ _0_ VSS 2f
Cw__1_ _1_ VSS 2f
Cw_a a VSS 2f
Cw_b b VSS 2f
Cw_en en VSS 2f
Cw_stage_0 stage_0 VSS 2f
Cw_stage_1 stage_1 VSS 2f
.ends
