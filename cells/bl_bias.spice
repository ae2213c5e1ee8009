.subckt bl_bias VDD VSS en vbp vbpc vbnc vbn vcmi vcmo

* ENABLE
Xinvp enb en VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, static only
Xinvn enb en VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static only
Cw_enb enb VSS 2f

* CORE, DIODE SIDE
* Every current device here is one unit (10 uA at 27 C) at the density of the OTA's mirrors, and the OTAs
* mirror these widths at the same length.
Xp1 p1 vbp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ PMOS unit, Vdsat 0.22 V at ss 125 C
Xpc1 vbn vbpc p1 VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ PMOS cascode unit, density of the OTA's
Xnc1 vbn vbnc n1 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ NMOS cascode unit, density of the OTA's
Xn1 n1 vbn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ NMOS unit, low-noise lvt at L=4 as in the sinks
Cw_p1 p1 VSS 2f
Cw_n1 n1 VSS 2f

* CORE, RESISTOR SIDE
Xp2 p2 vbp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ PMOS unit
Xpc2 vbp vbpc p2 VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ PMOS cascode unit
Xnc2 vbp vbnc n2 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ NMOS cascode unit
Xn2 n2 vbn nr VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ four units, K = 4 sets the constant-gm point
Xr nr VSS VSS sky130_fd_pr__res_high_po_0p35 l=7.9 $ 8.8 kOhm, 10 uA at 27 C
Cw_p2 p2 VSS 2f
Cw_n2 n2 VSS 2f
Cw_nr nr VSS 2f

* NMOS CASCODE GATE
* Two units of current into a stack of two units each: a diode at the cascode density over a long device in
* triode. The triode drop follows the sinks' saturation voltage over the corners and leaves them about 0.05 V
* (cold) to 0.09 V (125 C, passives low) of margin. Two units of area each keep the gate's mismatch, which
* moves all four amplifiers at once, small.
Xp3 p3 vbp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ two PMOS units
Xpc3 vbnc vbpc p3 VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ two PMOS cascode units
Xbnc vbnc vbnc bnx VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ two NMOS cascode units
Xbnt bnx vbnc VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=4 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ sets the fold node near 0.29 V at ss 125 C
Cw_p3 p3 VSS 2f
Cw_bnx bnx VSS 2f

* PMOS CASCODE GATE
* The same stack from VDD; it leaves the PMOS loads about 0.08 V above their saturation voltage.
Xbpt bpx vbpc VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ triode device
Xbpc vbpc vbpc bpx VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ two PMOS cascode units
Xnc4 vbpc vbnc n4 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ two NMOS cascode units
Xn4 n4 vbn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ two NMOS units
Cw_n4 n4 VSS 2f
Cw_bpx bpx VSS 2f

* START-UP
Xpu start enb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 1 uA pull-up, far below the sense device
Xsense start vbn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ NMOS unit, wins over the pull-up once vbn is up
Xsoff start enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xst1 vbp start vbn VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, only has to break the zero-current state
Xst2 vbpc start vbnc VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small
Cw_start start VSS 2f

* POWER-DOWN CLAMPS
Xoffp vbp en VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
Xoffpc vbpc en VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
Xoffn vbn enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
Xoffnc vbnc enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum

* BIAS LINE DECOUPLING
Xdbp VDD vbp sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF
Xdbpc VDD vbpc sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF
Xdbn vbn VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF, also absorbs the CMFB refresh charge
Xdbnc vbnc VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF

* COMMON-MODE REFERENCES
Xrt VDD vcmo VSS sky130_fd_pr__res_high_po_0p35 l=63.7 $ 60 kOhm, vcmo at VDD/2
Xrm vcmo vcmi VSS sky130_fd_pr__res_high_po_0p35 l=23.6 $ 23 kOhm
Xrb vcmi nd VSS sky130_fd_pr__res_high_po_0p35 l=39.1 $ 37 kOhm, vcmi at 0.31 VDD
Xsw nd en VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low on-resistance against the string
Cw_nd nd VSS 2f
Xdcmo vcmo VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF against switched-capacitor kicks
Xdcmi vcmi VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF

.ends bl_bias
