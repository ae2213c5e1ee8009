* NEXT STAGE
* A switched-capacitor input of 2 pF per side, the port's full load. It samples y on its bottom plate in p1,
* with the charge fixed when the top plate opens at the fall of p1e, and passes it on in p2, so it draws
* 2 pF times y from the termination amplifier in every p1. The next stage's common mode, reference and
* virtual ground are bench sources behind its own switches. Low-threshold devices, because standard ones
* barely conduct at mid-supply at ss, 1.62 V and -40 C.
.subckt bl_next VDD outp outn p1 p1b p2 p2b p1e p2e
vcm ncm 0 {vdd/2}
vref nref 0 {0.31*vdd}
vvg nvg 0 {0.31*vdd}

xsyp outp p1 byp 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsypp outp p1b byp VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsrp ncm p2 byp 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsrpp ncm p2b byp VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcp typ byp sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xtyp typ p1e nref 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtgp typ p2e nvg 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

xsyn outn p1 byn 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsynp outn p1b byn VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsrn ncm p2 byn 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsrnp ncm p2b byn VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcn tyn byn sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xtyn tyn p1e nref 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtgn tyn p2e nvg 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* wire to the next stage
cw_outp outp 0 20f
cw_outn outn 0 20f
cw_p1 p1 0 40f
cw_p1b p1b 0 40f
cw_p2 p2 0 40f
cw_p2b p2b 0 40f
cw_p1e p1e 0 40f
cw_p2e p2e 0 40f
.ends bl_next

.subckt bl_fixture VDD outp outn p1 p1b p2 p2b p1e p2e clk_ref en

* CLOCK AND ENABLE DRIVERS
* clk_ref comes from a source with the edges that two kit inv_4 give the divider input in the clock bench
* (10 to 90% in 0.27 ns rising and 0.18 ns falling, 0.15 ns after the source's mid-point at tt) and an
* inverter's output resistance. The inverters themselves cost the long transients a fifth of their time
* points at the reference's idle edges.
vref refraw 0 pulse(0 {vdd} 10.48n 0.3n 0.2n 124.75n 250n)
rref refraw clk_ref 500
ven enraw 0 pwl(0 0 1u 0 1.01u {vdd})
xena enraw 0 0 VDD VDD enb sky130_fd_sc_hd__inv_1
xenb enb 0 0 VDD VDD en sky130_fd_sc_hd__inv_1

xnext VDD outp outn p1 p1b p2 p2b p1e p2e bl_next
.ends bl_fixture

* The clock bench drives clk_ref through the kit's inverters, as the pads would.
.subckt bl_fixture_cells VDD outp outn p1 p1b p2 p2b p1e p2e clk_ref en
vref refraw 0 pulse(0 {vdd} 10n 1n 1n 124n 250n)
xrefa refraw 0 0 VDD VDD refb sky130_fd_sc_hd__inv_4
xrefb refb 0 0 VDD VDD clk_ref sky130_fd_sc_hd__inv_4
ven enraw 0 pwl(0 0 1u 0 1.01u {vdd})
xena enraw 0 0 VDD VDD enb sky130_fd_sc_hd__inv_1
xenb enb 0 0 VDD VDD en sky130_fd_sc_hd__inv_1

xnext VDD outp outn p1 p1b p2 p2b p1e p2e bl_next
.ends bl_fixture_cells
