.subckt bl_swn a b g VSS
* 1.5 um: about 300 ohm at vcmi with a 1.62 V gate, small charge injection
X1 a g b VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends bl_swn
