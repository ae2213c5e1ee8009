* merge_extracted test: a flat extraction as signoff writes it
.subckt fingers VDD VSS a b g g2 out t1 t2
* four fingers of one device, the second and fourth turned round; the end fingers have the larger junction on out
X0 out g a VSS sky130_fd_pr__nfet_01v8_lvt ad=2.9 pd=20.58 as=1.45 ps=10.29 w=10 l=0.5
X1 a g out VSS sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5
X2 out g a VSS sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5
X3 a g out VSS sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.29 as=2.9 ps=20.58 w=10 l=0.5
* each differs from the four above in one respect
X4 out g a VSS sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29 w=5 l=0.5
X5 out g a VSS sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=1
X6 out g2 a VSS sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5
X7 out g a VDD sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5
X8 out g a VSS sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5
X9 out g b VSS sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5
* two row-end dummies
X10 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=2.9 pd=20.58 as=0 ps=0 w=10 l=0.5
X11 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0 pd=0 as=2.9 ps=20.58 w=10 l=0.5
* unit capacitors: three between t1 and out, one written the other way round, one of another size, and one
* between other nets
X12 t1 out sky130_fd_pr__cap_mim_m3_1 l=2.85 w=2.85
X13 t1 out sky130_fd_pr__cap_mim_m3_1 l=2.85 w=2.85
X14 out t1 sky130_fd_pr__cap_mim_m3_1 l=2.85 w=2.85
X15 t1 out sky130_fd_pr__cap_mim_m3_1 l=11 w=11
X16 t2 out sky130_fd_pr__cap_mim_m3_1 l=2.85 w=2.85
* parasitics
Cw0 VDD VSS 4.1595e-13
Cw1 out VSS 1.2e-15
Cw2 a VSS 8.2116e-16
.ends fingers
