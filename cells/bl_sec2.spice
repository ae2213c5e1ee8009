.subckt bl_sec2 VDD VSS x3p x3n x2p x2n oap oan cms cmc vcmi vcmo vbp vbpc vbnc vbn p1 p1b p2 p2b p1e p2e

* AMPLIFIER
* The amplifier's outputs (oap, oan) and its CMFB sense and control nodes (cms, cmc) are ports apart from
* the network's own nets, so that a bench can break either loop; the level above joins each pair.
* integrates in p2 and holds in p1, when the termination amplifier reads x2
xota VDD VSS vgp vgn oap oan vcmo vbp vbpc vbnc vbn p1 p1b p2 p2b cms cmc bl_ota k=1

* INTEGRATING CAPACITORS
* 150 units of 18 fF, top plate on the virtual ground
xcintp vgn x2p sky130_fd_pr__cap_mim_m3_1 w=2.85 l=2.85 m=150 mult=150
xcintn vgp x2n sky130_fd_pr__cap_mim_m3_1 w=2.85 l=2.85 m=150 mult=150

* X3 INTO X2, DIRECT IN P2
* 18 units; x3 holds in p2
xsxp x3p bxp p2 p2b VDD VSS bl_tg
xsxpr vcmo bxp p1 p1b VDD VSS bl_tg
xcxp txp bxp sky130_fd_pr__cap_mim_m3_1 w=2.85 l=2.85 m=18 mult=18
xtxp txp vgp p2e VSS bl_swn
xtxpr txp vcmi p1e VSS bl_swn
xsxn x3n bxn p2 p2b VDD VSS bl_tg
xsxnr vcmo bxn p1 p1b VDD VSS bl_tg
xcxn txn bxn sky130_fd_pr__cap_mim_m3_1 w=2.85 l=2.85 m=18 mult=18
xtxn txn vgn p2e VSS bl_swn
xtxnr txn vcmi p1e VSS bl_swn

* OUTPUT LOAD
* 200 units per side, beside the OTA's own 1.98 pF; x2 is held in p1 while the largest input capacitors read it
xclp VSS x2p sky130_fd_pr__cap_mim_m3_1 w=2.85 l=2.85 m=200 mult=200
xcln VSS x2n sky130_fd_pr__cap_mim_m3_1 w=2.85 l=2.85 m=200 mult=200

* WIRE LOADS
Cw_vgp vgp VSS 5f
Cw_vgn vgn VSS 5f
Cw_bxp bxp VSS 12f
Cw_bxn bxn VSS 12f
Cw_txp txp VSS 2f
Cw_txn txn VSS 2f
.ends bl_sec2
