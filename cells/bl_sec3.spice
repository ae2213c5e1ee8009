.subckt bl_sec3 VDD VSS yp yn x3p x3n oap oan cms cmc vcmi vcmo vbp vbpc vbnc vbn p1 p1b p2 p2b p1e p2e

* AMPLIFIER
* The amplifier's outputs (oap, oan) and its CMFB sense and control nodes (cms, cmc) are ports apart from
* the network's own nets, so that a bench can break either loop; the level above joins each pair.
* integrates in p1 and holds in p2; k=1 is the section size
xota VDD VSS vgp vgn oap oan vcmo vbp vbpc vbnc vbn p1 p1b p2 p2b cms cmc bl_ota k=1

* INTEGRATING CAPACITORS
* 58 units of 24.5 fF, top plate on the virtual ground
xcintp vgn x3p sky130_fd_pr__cap_mim_m3_1 w=3.35 l=3.35 m=58 mf=58
xcintn vgp x3n sky130_fd_pr__cap_mim_m3_1 w=3.35 l=3.35 m=58 mf=58

* Y INTO X3, DIRECT IN P1
* 18 units
xsyp yp byp p1 p1b VDD VSS bl_tg
xsypr vcmo byp p2 p2b VDD VSS bl_tg
xcyp typ byp sky130_fd_pr__cap_mim_m3_1 w=3.35 l=3.35 m=18 mf=18
xtyp typ vgp p1e VSS bl_swn
xtypr typ vcmi p2e VSS bl_swn
xsyn yn byn p1 p1b VDD VSS bl_tg
xsynr vcmo byn p2 p2b VDD VSS bl_tg
xcyn tyn byn sky130_fd_pr__cap_mim_m3_1 w=3.35 l=3.35 m=18 mf=18
xtyn tyn vgn p1e VSS bl_swn
xtynr tyn vcmi p2e VSS bl_swn

* OUTPUT LOAD
* 40 units per side; in the integrating phase the amplifier sees under 0.6 pF, too light for its phase margin
xclp VSS x3p sky130_fd_pr__cap_mim_m3_1 w=3.35 l=3.35 m=40 mf=40
xcln VSS x3n sky130_fd_pr__cap_mim_m3_1 w=3.35 l=3.35 m=40 mf=40

* WIRE LOADS
Cw_vgp vgp VSS 5f
Cw_vgn vgn VSS 5f
Cw_byp byp VSS 14f
Cw_byn byn VSS 14f
Cw_typ typ VSS 2f
Cw_tyn tyn VSS 2f
.ends bl_sec3
