.subckt bl_term VDD VSS inp inn x1p x1n x2p x2n x3p x3n yp yn oap oan cms cmc vcmi vcmo vbp vbpc vbnc vbn p1 p1b p2 p2b p1e p2e

* AMPLIFIER
* The amplifier's outputs (oap, oan) and its CMFB sense and control nodes (cms, cmc) are ports apart from
* the network's own nets, so that a bench can break either loop; the level above joins each pair.
* forms y = Vin - x1 - x2 - x3 afresh in p1 with no delay; k=2 for its larger load
xota VDD VSS vgp vgn oap oan vcmo vbp vbpc vbnc vbn p1 p1b p2 p2b cms cmc bl_ota k=2

* FEEDBACK IN P1
* 281 units, across the amplifier in p1 and emptied in p2, so y holds no memory of the last period.
* The virtual-ground end uses p1, not p1e, to keep the loop closed until the next stage has sampled y.
* The output gates here and the input gates below are three times the standard width: in p1 the loop tracks
* the moving input, and each gate's resistance against its 5 pF sets a signal-dependent delay that showed as
* -47 dBc of THD at ss, -40 C with standard gates.
xsfap yp bfap p1 p1b VDD VSS bl_tg n=3
xsfapr vcmo bfap p2 p2b VDD VSS bl_tg
xcfap tfap bfap sky130_fd_pr__cap_mim_m3_1 w=2.85 l=2.85 m=281 mult=281
xtfap tfap vgn p1 VSS bl_swn
xtfapr tfap vcmi p2 VSS bl_swn
xsfan yn bfan p1 p1b VDD VSS bl_tg n=3
xsfanr vcmo bfan p2 p2b VDD VSS bl_tg
xcfan tfan bfan sky130_fd_pr__cap_mim_m3_1 w=2.85 l=2.85 m=281 mult=281
xtfan tfan vgp p1 VSS bl_swn
xtfanr tfan vcmi p2 VSS bl_swn

* HOLD IN P2
* 4 units, charged to y in p1 and placed across the amplifier in p2, so y holds its last value and the
* next p1 starts near its final value. Kept small, so that the amplifier's own input capacitance holds the
* p2 feedback factor, and with it the p2 crossover, low.
xcfbp tfbp yp sky130_fd_pr__cap_mim_m3_1 w=2.85 l=2.85 m=4 mult=4
xtfbp tfbp vgn p2 VSS bl_swn
xtfbpr tfbp vcmi p1 VSS bl_swn
xcfbn tfbn yn sky130_fd_pr__cap_mim_m3_1 w=2.85 l=2.85 m=4 mult=4
xtfbn tfbn vgp p2 VSS bl_swn
xtfbnr tfbn vcmi p1 VSS bl_swn

* VIN, DIRECT IN P1
* 246 units. In p2 the two input plates are shorted together instead of returned to vcmo, so they settle at
* the source common mode and only the difference is transferred.
xsip inp bip p1 p1b VDD VSS bl_tg n=3
xsin inn bin p1 p1b VDD VSS bl_tg n=3
xsishort bip bin p2 p2b VDD VSS bl_tg
xcip tip bip sky130_fd_pr__cap_mim_m3_1 w=2.85 l=2.85 m=246 mult=246
xcin tin bin sky130_fd_pr__cap_mim_m3_1 w=2.85 l=2.85 m=246 mult=246
xtip tip vgp p1e VSS bl_swn
xtipr tip vcmi p2e VSS bl_swn
xtin tin vgn p1e VSS bl_swn
xtinr tin vcmi p2e VSS bl_swn

* X1, SAMPLED FROM ITS HELD OUTPUT IN P2, TRANSFERRED IN P1
* 152 units; x1 moves in p1, so it must not reach y within that phase
xs1p x1p b1p p2 p2b VDD VSS bl_tg
xs1pr vcmo b1p p1 p1b VDD VSS bl_tg
xc1p t1p b1p sky130_fd_pr__cap_mim_m3_1 w=2.85 l=2.85 m=152 mult=152
xt1p t1p vgp p1e VSS bl_swn
xt1pr t1p vcmi p2e VSS bl_swn
xs1n x1n b1n p2 p2b VDD VSS bl_tg
xs1nr vcmo b1n p1 p1b VDD VSS bl_tg
xc1n t1n b1n sky130_fd_pr__cap_mim_m3_1 w=2.85 l=2.85 m=152 mult=152
xt1n t1n vgn p1e VSS bl_swn
xt1nr t1n vcmi p2e VSS bl_swn

* X3, SAMPLED FROM ITS HELD OUTPUT IN P2, TRANSFERRED IN P1
* 149 units
xs3p x3p b3p p2 p2b VDD VSS bl_tg
xs3pr vcmo b3p p1 p1b VDD VSS bl_tg
xc3p t3p b3p sky130_fd_pr__cap_mim_m3_1 w=2.85 l=2.85 m=149 mult=149
xt3p t3p vgp p1e VSS bl_swn
xt3pr t3p vcmi p2e VSS bl_swn
xs3n x3n b3n p2 p2b VDD VSS bl_tg
xs3nr vcmo b3n p1 p1b VDD VSS bl_tg
xc3n t3n b3n sky130_fd_pr__cap_mim_m3_1 w=2.85 l=2.85 m=149 mult=149
xt3n t3n vgn p1e VSS bl_swn
xt3nr t3n vcmi p2e VSS bl_swn

* X2, DIRECT IN P1
* 232 units, crossed for the minus sign; x2 holds in p1
xs2p x2p b2p p1 p1b VDD VSS bl_tg
xs2pr vcmo b2p p2 p2b VDD VSS bl_tg
xc2p t2p b2p sky130_fd_pr__cap_mim_m3_1 w=2.85 l=2.85 m=232 mult=232
xt2p t2p vgn p1e VSS bl_swn
xt2pr t2p vcmi p2e VSS bl_swn
xs2n x2n b2n p1 p1b VDD VSS bl_tg
xs2nr vcmo b2n p2 p2b VDD VSS bl_tg
xc2n t2n b2n sky130_fd_pr__cap_mim_m3_1 w=2.85 l=2.85 m=232 mult=232
xt2n t2n vgp p1e VSS bl_swn
xt2nr t2n vcmi p2e VSS bl_swn

* WIRE LOADS
* bottom plates carry 2% of their capacitor to substrate plus routing
Cw_vgp vgp VSS 10f
Cw_vgn vgn VSS 10f
Cw_bfap bfap VSS 106f
Cw_bfan bfan VSS 106f
Cw_bip bip VSS 94f
Cw_bin bin VSS 94f
Cw_b1p b1p VSS 60f
Cw_b1n b1n VSS 60f
Cw_b3p b3p VSS 59f
Cw_b3n b3n VSS 59f
Cw_b2p b2p VSS 89f
Cw_b2n b2n VSS 89f
Cw_tfap tfap VSS 2f
Cw_tfan tfan VSS 2f
Cw_tfbp tfbp VSS 2f
Cw_tfbn tfbn VSS 2f
Cw_tip tip VSS 2f
Cw_tin tin VSS 2f
Cw_t1p t1p VSS 2f
Cw_t1n t1n VSS 2f
Cw_t3p t3p VSS 2f
Cw_t3n t3n VSS 2f
Cw_t2p t2p VSS 2f
Cw_t2n t2n VSS 2f
.ends bl_term
