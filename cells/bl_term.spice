.subckt bl_term VDD VSS inp inn x1p x1n x2p x2n x3p x3n yp yn oap oan cms cmc vcmi vcmo vbp vbpc vbnc vbn p1 p1b p2 p2b p1e p2e

* AMPLIFIER
* The amplifier's outputs (oap, oan) and its CMFB sense and control nodes (cms, cmc) are ports apart from
* the network's own nets, so that a bench can break either loop; the level above joins each pair.
* Forms y = Vin - x1 - x2 - x3 afresh in p1 with no delay, and its settling sets the gain. k=3.5 is what the
* supply power leaves. The sinks run at 1.075 times the tail instead of 1.25, which moves 16% more of the same
* current into the input pair. The speed that buys pays for 55 load units on each output: behind their
* switches the network capacitors leave the output bare above about 100 MHz, and there the cascodes' noise,
* integrated to the GHz range, was 46% of this amplifier's noise power at its output. The input pair is short and wide
* (L=0.35, 1000 um, the widest single device the kit's models take): it faces 4.7 pF of wiring at each
* virtual ground, so its gm counts for more than its gate capacitance.
xota VDD VSS vgp vgn oap oan vcmo vbp vbpc vbnc vbn p1 p1b p2 p2b cms cmc bl_ota k=3.5 load=55 wpair=1000 lpair=0.35 sink_ratio=1.075

* SWITCHES
* Each switch that joins a branch to the virtual ground in p1 is a 6 um bl_swn (0.19 kOhm at vcmi at tt,
* 0.22 at ss, -40 C, 0.36 at ss, 125 C, 0.12 at ff, -40 C), and each gate that drives a bottom plate in p1
* is n=3 (0.24, 1.04, 0.53 and 0.12 kOhm at mid-supply). With the amplifier above they leave a third less of
* the held-p1 step unsettled at ss, -40 C than the standard sizes; wider ones add more junction capacitance
* than they save.

* FEEDBACK IN P1
* 281 units, across the amplifier in p1 and emptied in p2, so y holds no memory of the last period.
* The virtual-ground end uses p1, not p1e, to keep the loop closed until the next stage has sampled y.
* The output gates here and the input gates below are three times the standard width: in p1 the loop tracks
* the moving input, and each gate's resistance against its 5 pF sets a signal-dependent delay that showed as
* -47 dBc of THD at ss, -40 C with standard gates.
xsfap yp bfap p1 p1b VDD VSS bl_tg n=3
xsfapr vcmo bfap p2 p2b VDD VSS bl_tg
xcfap tfap bfap sky130_fd_pr__cap_mim_m3_1 w=2.85 l=2.85 m=281 mult=281
xtfap tfap vgn p1 VSS bl_swn w=6
xtfapr tfap vcmi p2 VSS bl_swn
xsfan yn bfan p1 p1b VDD VSS bl_tg n=3
xsfanr vcmo bfan p2 p2b VDD VSS bl_tg
xcfan tfan bfan sky130_fd_pr__cap_mim_m3_1 w=2.85 l=2.85 m=281 mult=281
xtfan tfan vgp p1 VSS bl_swn w=6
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
xtip tip vgp p1e VSS bl_swn w=6
xtipr tip vcmi p2e VSS bl_swn
xtin tin vgn p1e VSS bl_swn w=6
xtinr tin vcmi p2e VSS bl_swn

* X1, SAMPLED FROM ITS HELD OUTPUT IN P2, TRANSFERRED IN P1
* 152 units; x1 moves in p1, so it must not reach y within that phase
xs1p x1p b1p p2 p2b VDD VSS bl_tg
xs1pr vcmo b1p p1 p1b VDD VSS bl_tg n=3
xc1p t1p b1p sky130_fd_pr__cap_mim_m3_1 w=2.85 l=2.85 m=152 mult=152
xt1p t1p vgp p1e VSS bl_swn w=6
xt1pr t1p vcmi p2e VSS bl_swn
xs1n x1n b1n p2 p2b VDD VSS bl_tg
xs1nr vcmo b1n p1 p1b VDD VSS bl_tg n=3
xc1n t1n b1n sky130_fd_pr__cap_mim_m3_1 w=2.85 l=2.85 m=152 mult=152
xt1n t1n vgn p1e VSS bl_swn w=6
xt1nr t1n vcmi p2e VSS bl_swn

* X3, SAMPLED FROM ITS HELD OUTPUT IN P2, TRANSFERRED IN P1
* 149 units
xs3p x3p b3p p2 p2b VDD VSS bl_tg
xs3pr vcmo b3p p1 p1b VDD VSS bl_tg n=3
xc3p t3p b3p sky130_fd_pr__cap_mim_m3_1 w=2.85 l=2.85 m=149 mult=149
xt3p t3p vgp p1e VSS bl_swn w=6
xt3pr t3p vcmi p2e VSS bl_swn
xs3n x3n b3n p2 p2b VDD VSS bl_tg
xs3nr vcmo b3n p1 p1b VDD VSS bl_tg n=3
xc3n t3n b3n sky130_fd_pr__cap_mim_m3_1 w=2.85 l=2.85 m=149 mult=149
xt3n t3n vgn p1e VSS bl_swn w=6
xt3nr t3n vcmi p2e VSS bl_swn

* X2, DIRECT IN P1
* 232 units, crossed for the minus sign; x2 holds in p1
xs2p x2p b2p p1 p1b VDD VSS bl_tg n=3
xs2pr vcmo b2p p2 p2b VDD VSS bl_tg
xc2p t2p b2p sky130_fd_pr__cap_mim_m3_1 w=2.85 l=2.85 m=232 mult=232
xt2p t2p vgn p1e VSS bl_swn w=6
xt2pr t2p vcmi p2e VSS bl_swn
xs2n x2n b2n p1 p1b VDD VSS bl_tg n=3
xs2nr vcmo b2n p2 p2b VDD VSS bl_tg
xc2n t2n b2n sky130_fd_pr__cap_mim_m3_1 w=2.85 l=2.85 m=232 mult=232
xt2n t2n vgp p1e VSS bl_swn w=6
xt2nr t2n vcmi p2e VSS bl_swn

* WIRE LOADS
* Generated by cells/wire_loads.py from the extraction of the drawn bl_sec1 (make wire-loads); not edited
* by hand. Each class of net carries the drawn cell's wiring per square root of units, to ground and
* to its twin.
Cw_vgn vgn VSS 865f
Cw_vgn_vgp vgn vgp 596f
Cw_vgp vgp VSS 865f
Cw_t1n t1n VSS 451f
Cw_t1n_t1p t1n t1p 25f
Cw_t1p t1p VSS 451f
Cw_t2n t2n VSS 557f
Cw_t2n_t2p t2n t2p 31f
Cw_t2p t2p VSS 557f
Cw_t3n t3n VSS 446f
Cw_t3n_t3p t3n t3p 25f
Cw_t3p t3p VSS 446f
Cw_tfan tfan VSS 613f
Cw_tfan_tfap tfan tfap 34f
Cw_tfap tfap VSS 613f
Cw_tfbn tfbn VSS 73f
Cw_tfbn_tfbp tfbn tfbp 4f
Cw_tfbp tfbp VSS 73f
Cw_tin tin VSS 574f
Cw_tin_tip tin tip 32f
Cw_tip tip VSS 574f
Cw_b1n b1n VSS 1341f
Cw_b1n_b1p b1n b1p 22f
Cw_b1p b1p VSS 1341f
Cw_b2n b2n VSS 1657f
Cw_b2n_b2p b2n b2p 27f
Cw_b2p b2p VSS 1657f
Cw_b3n b3n VSS 1328f
Cw_b3n_b3p b3n b3p 21f
Cw_b3p b3p VSS 1328f
Cw_bfan bfan VSS 1824f
Cw_bfan_bfap bfan bfap 29f
Cw_bfap bfap VSS 1824f
Cw_bin bin VSS 1706f
Cw_bin_bip bin bip 27f
Cw_bip bip VSS 1706f
Cw_oan oan VSS 362f
Cw_oan_oap oan oap 152f
Cw_oap oap VSS 362f
Cw_yn yn VSS 98f
Cw_yn_yp yn yp 41f
Cw_yp yp VSS 98f
.ends bl_term
