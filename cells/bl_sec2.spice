.subckt bl_sec2 VDD VSS x3p x3n x2p x2n oap oan cms cmc vcmi vcmo vbp vbpc vbnc vbn p1 p1b p2 p2b p1e p2e

* AMPLIFIER
* The amplifier's outputs (oap, oan) and its CMFB sense and control nodes (cms, cmc) are ports apart from
* the network's own nets, so that a bench can break either loop; the level above joins each pair.
* integrates in p2 and holds in p1, when the termination amplifier reads x2
xota VDD VSS vgp vgn oap oan vcmo vbp vbpc vbnc vbn p1 p1b p2 p2b cms cmc bl_ota k=1

* INTEGRATING CAPACITORS
* 50 units of 24.5 fF, top plate on the virtual ground
xcintp vgn x2p sky130_fd_pr__cap_mim_m3_1 w=3.35 l=3.35 m=50 mf=50
xcintn vgp x2n sky130_fd_pr__cap_mim_m3_1 w=3.35 l=3.35 m=50 mf=50

* X3 INTO X2, DIRECT IN P2
* 6 units; x3 holds in p2
xsxp x3p bxp p2 p2b VDD VSS bl_tg
xsxpr vcmo bxp p1 p1b VDD VSS bl_tg
xcxp txp bxp sky130_fd_pr__cap_mim_m3_1 w=3.35 l=3.35 m=6 mf=6
xtxp txp vgp p2e VSS bl_swn
xtxpr txp vcmi p1e VSS bl_swn
xsxn x3n bxn p2 p2b VDD VSS bl_tg
xsxnr vcmo bxn p1 p1b VDD VSS bl_tg
xcxn txn bxn sky130_fd_pr__cap_mim_m3_1 w=3.35 l=3.35 m=6 mf=6
xtxn txn vgn p2e VSS bl_swn
xtxnr txn vcmi p1e VSS bl_swn

* OUTPUT LOAD
* 40 units per side; in the integrating phase the amplifier sees under 0.6 pF, too light for its phase margin
xclp VSS x2p sky130_fd_pr__cap_mim_m3_1 w=3.35 l=3.35 m=40 mf=40
xcln VSS x2n sky130_fd_pr__cap_mim_m3_1 w=3.35 l=3.35 m=40 mf=40

* WIRE LOADS
Cw_vgp vgp VSS 5f
Cw_vgn vgn VSS 5f
Cw_bxp bxp VSS 8f
Cw_bxn bxn VSS 8f
Cw_txp txp VSS 2f
Cw_txn txn VSS 2f
.ends bl_sec2
