.subckt bl_sec3 VDD VSS yp yn x3p x3n oap oan cms cmc vcmi vcmo vbp vbpc vbnc vbn p1 p1b p2 p2b p1e p2e

* AMPLIFIER
* The amplifier's outputs (oap, oan) and its CMFB sense and control nodes (cms, cmc) are ports apart from
* the network's own nets, so that a bench can break either loop; the level above joins each pair.
* integrates in p1 and holds in p2; k=1 is the section size
xota VDD VSS vgp vgn oap oan vcmo vbp vbpc vbnc vbn p1 p1b p2 p2b cms cmc bl_ota k=1

* INTEGRATING CAPACITORS
* 179 units of 18 fF, top plate on the virtual ground
xcintp vgn x3p sky130_fd_pr__cap_mim_m3_1 w=2.85 l=2.85 m=179 mult=179
xcintn vgp x3n sky130_fd_pr__cap_mim_m3_1 w=2.85 l=2.85 m=179 mult=179

* Y INTO X3, DIRECT IN P1
* 46 units
xsyp yp byp p1 p1b VDD VSS bl_tg
xsypr vcmo byp p2 p2b VDD VSS bl_tg
xcyp typ byp sky130_fd_pr__cap_mim_m3_1 w=2.85 l=2.85 m=46 mult=46
xtyp typ vgp p1e VSS bl_swn
xtypr typ vcmi p2e VSS bl_swn
xsyn yn byn p1 p1b VDD VSS bl_tg
xsynr vcmo byn p2 p2b VDD VSS bl_tg
xcyn tyn byn sky130_fd_pr__cap_mim_m3_1 w=2.85 l=2.85 m=46 mult=46
xtyn tyn vgn p1e VSS bl_swn
xtynr tyn vcmi p2e VSS bl_swn

* OUTPUT LOAD
* 120 units per side, beside the OTA's own 1.98 pF; sets the noise bandwidth of x3 while it is held in p2
xclp VSS x3p sky130_fd_pr__cap_mim_m3_1 w=2.85 l=2.85 m=120 mult=120
xcln VSS x3n sky130_fd_pr__cap_mim_m3_1 w=2.85 l=2.85 m=120 mult=120

* WIRE LOADS
Cw_vgp vgp VSS 5f
Cw_vgn vgn VSS 5f
Cw_byp byp VSS 22f
Cw_byn byn VSS 22f
Cw_typ typ VSS 2f
Cw_tyn tyn VSS 2f
.ends bl_sec3
