* merge_extracted test: a transistor whose width is no number
.subckt garbled VDD VSS a g out
X0 out g a VSS sky130_fd_pr__nfet_01v8_lvt ad=2.9 pd=20.58 as=1.45 ps=10.29 w=1o l=0.5
X1 out g a VSS sky130_fd_pr__nfet_01v8_lvt ad=2.9 pd=20.58 as=1.45 ps=10.29 w=10 l=0.5
Cw0 VDD VSS 4.1595e-13
.ends garbled
