.subckt bl_tg a b g gb VDD VSS params: n=1
* 3 and 6 um per n keep the gate under 4.1 kohm from 0.4 to 1.3 V at ss, 1.62 V and -40 C
X1 a g b VSS sky130_fd_pr__nfet_01v8_lvt w={3*n} l=0.15 ad={0.87*n} as={0.87*n} pd={6*n+0.58} ps={6*n+0.58}
* pfet_01v8_lvt has a 0.35 um minimum length
X2 a gb b VDD sky130_fd_pr__pfet_01v8_lvt w={6*n} l=0.35 ad={1.74*n} as={1.74*n} pd={12*n+0.58} ps={12*n+0.58}
.ends bl_tg
