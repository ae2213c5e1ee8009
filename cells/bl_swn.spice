.subckt bl_swn a b g VSS params: w=1.5
* 1.5 um: 0.83 kOhm at vcmi with the gate at VDD (tt), 1.03 (ss_cold), 1.58 (ss_hot), 0.49 (ff_cold); small
* charge injection
X1 a g b VSS sky130_fd_pr__nfet_01v8_lvt w={w} l=0.15 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
.ends bl_swn
