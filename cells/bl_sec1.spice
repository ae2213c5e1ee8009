.subckt bl_sec1 VDD VSS yp yn x2p x2n x1p x1n oap oan cms cmc vcmi vcmo vbp vbpc vbnc vbn p1 p1b p2 p2b p1e p2e

* AMPLIFIER
* The amplifier's outputs (oap, oan) and its CMFB sense and control nodes (cms, cmc) are ports apart from
* the network's own nets, so that a bench can break either loop; the level above joins each pair.
* integrates in p1 and holds in p2; k=1 is the section size
xota VDD VSS vgp vgn oap oan vcmo vbp vbpc vbnc vbn p1 p1b p2 p2b cms cmc bl_ota k=1

* INTEGRATING CAPACITORS
* 151 units of 18 fF, top plate on the virtual ground
xcintp vgn x1p sky130_fd_pr__cap_mim_m3_1 w=2.85 l=2.85 m=151 mult=151
xcintn vgp x1n sky130_fd_pr__cap_mim_m3_1 w=2.85 l=2.85 m=151 mult=151

* Y INTO X1, DIRECT IN P1
* 28 units; y settles in p1 ahead of this transfer, a chain and not a loop
xsyp yp byp p1 p1b VDD VSS bl_tg
xsypr vcmo byp p2 p2b VDD VSS bl_tg
xcyp typ byp sky130_fd_pr__cap_mim_m3_1 w=2.85 l=2.85 m=28 mult=28
xtyp typ vgp p1e VSS bl_swn
xtypr typ vcmi p2e VSS bl_swn
xsyn yn byn p1 p1b VDD VSS bl_tg
xsynr vcmo byn p2 p2b VDD VSS bl_tg
xcyn tyn byn sky130_fd_pr__cap_mim_m3_1 w=2.85 l=2.85 m=28 mult=28
xtyn tyn vgn p1e VSS bl_swn
xtynr tyn vcmi p2e VSS bl_swn

* X2 INTO X1, DIRECT IN P1
* 22 units; x2 holds in p1
xsxp x2p bxp p1 p1b VDD VSS bl_tg
xsxpr vcmo bxp p2 p2b VDD VSS bl_tg
xcxp txp bxp sky130_fd_pr__cap_mim_m3_1 w=2.85 l=2.85 m=22 mult=22
xtxp txp vgp p1e VSS bl_swn
xtxpr txp vcmi p2e VSS bl_swn
xsxn x2n bxn p1 p1b VDD VSS bl_tg
xsxnr vcmo bxn p2 p2b VDD VSS bl_tg
xcxn txn bxn sky130_fd_pr__cap_mim_m3_1 w=2.85 l=2.85 m=22 mult=22
xtxn txn vgn p1e VSS bl_swn
xtxnr txn vcmi p2e VSS bl_swn

* OUTPUT LOAD
* 120 units per side, beside the OTA's own 1.98 pF; sets the noise bandwidth of x1 while it is held in p2
xclp VSS x1p sky130_fd_pr__cap_mim_m3_1 w=2.85 l=2.85 m=120 mult=120
xcln VSS x1n sky130_fd_pr__cap_mim_m3_1 w=2.85 l=2.85 m=120 mult=120

.ends bl_sec1
