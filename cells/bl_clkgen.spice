* ONE PHASE
.subckt bl_clkgen_phase VDD VSS ckn fb ph phb phe pheb

* start gate
Xnor_p1 nor_mid ckn VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ series pair, only drives two small gates
Xnor_p2 start fb nor_mid VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as above
Xnor_n1 start ckn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xnor_n2 start fb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeps the load on fb small
Cw_nor_mid nor_mid VSS 1f
Cw_start start VSS 3f

* rc delay
* One delay sets both the non-overlap gap and the lead of the early line. It is a poly resistor into a MIM
* capacitor because an RC varies far less over corners than gate delays, and the widest gap must stay under 15 ns.
Xdly_p drive start VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small next to the resistor
Xdly_n drive start VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small next to the resistor
Xdly_r drive slow VSS sky130_fd_pr__res_high_po_0p35 l=59 $ about 60 kOhm at tt, RC of 4.5 ns keeps the gap above 3 ns at ff, -40 C with the real switch loads
Xdly_c slow VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ about 76 fF, large next to the 3 fF of gate and wire
Xsq_p late slow VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ threshold near mid-supply, so rise and fall delays match
Xsq_n late slow VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as above
Cw_drive drive VSS 1f
Cw_late late VSS 3f

* late line gate
Xnl_p1 nlate late VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ same gate as the early line, so both rise together
Xnl_p2 nlate VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ off, copies the drain load of the early gate
Xnl_n1 nlate late nl_mid VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stack of two drives the 5 um buffer input
Xnl_n2 nl_mid VDD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ always on
Cw_nl_mid nl_mid VSS 1f
Cw_nlate nlate VSS 2f

* early line gate
Xne_p1 nearly late VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ rise set by late
Xne_p2 nearly start VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ fall set by start, one RC delay ahead of late
Xne_n1 nearly late ne_mid VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stack of two drives the 5 um buffer input
Xne_n2 ne_mid start VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as above
Cw_ne_mid ne_mid VSS 1f
Cw_nearly nearly VSS 2f

* late line buffers
Xlx_p lx nlate VDD VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ fans out to the inverter and the pass gate into the 17 um driver
Xlx_n lx nlate VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as above
Xly_p ly lx VDD VDD sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ fanout of four into the 17 um driver
Xly_n ly lx VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ as above
Xlt_n lx VDD lt VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ always-on pass gate, matches the ly inverter delay
Xlt_p lx VSS lt VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as above
Xld_p ph ly VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 0.8 pF in about 1.2 ns at ss 1.62 V 125 C
Xld_n ph ly VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ as above
Xlb_p phb lt VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as the true driver
Xlb_n phb lt VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ as the true driver
Cw_lx lx VSS 3f
Cw_ly ly VSS 3f
Cw_lt lt VSS 3f

* early line buffers
Xex_p ex nearly VDD VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ as the late line, so the rising edges line up
Xex_n ex nearly VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as above
Xey_p ey ex VDD VDD sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ as above
Xey_n ey ex VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ as above
Xet_n ex VDD et VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ always-on pass gate, matches the ey inverter delay
Xet_p ex VSS et VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as above
Xed_p phe ey VDD VDD sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ 0.5 pF, scaled from the 0.8 pF driver
Xed_n phe ey VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ as above
Xeb_p pheb et VDD VDD sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ as the true driver
Xeb_n pheb et VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ as the true driver
Cw_ex ex VSS 3f
Cw_ey ey VSS 3f
Cw_et et VSS 3f
.ends bl_clkgen_phase

* NON-OVERLAP GENERATOR
.subckt bl_clkgen VDD VSS clk p1 p1b p2 p2b p1e p1eb p2e p2eb

* clock input
Xckb_p ckb clk VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light load on the divider flop
Xckb_n ckb clk VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as above
Xck_p ck ckb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives one start gate
Xck_n ck ckb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as above
Cw_ckb ckb VSS 2f
Cw_ck ck VSS 2f

* phases
Xphase1 VDD VSS ckb p2 p1 p1b p1e p1eb bl_clkgen_phase
Xphase2 VDD VSS ck p1 p2 p2b p2e p2eb bl_clkgen_phase
.ends bl_clkgen
