.subckt botladder VDD VSS inp inn outp outn p1 p1b p2 p2b p1e p2e clk_ref en

* BIAS AND CLOCKS
xbias VDD VSS en vbp vbpc vbnc vbn vcmi vcmo bl_bias
xdiv VDD VSS clk_ref en clk bl_clkdiv
xclk VDD VSS clk p1 p1b p2 p2b p1e p1eb p2e p2eb bl_clkgen

* LADDER
* outp and outn are y, the termination amplifier's output. The next stage samples it at the fall of p1e,
* while bl_term's feedback switches stay closed until the fall of p1.
xterm VDD VSS inp inn x1p x1n x2p x2n x3p x3n outp outn outp outn cmt cmt vcmi vcmo vbp vbpc vbnc vbn p1 p1b p2 p2b p1e p2e bl_term
xsec1 VDD VSS outp outn x2p x2n x1p x1n x1p x1n cm1 cm1 vcmi vcmo vbp vbpc vbnc vbn p1 p1b p2 p2b p1e p2e bl_sec1
xsec2 VDD VSS x3p x3n x2p x2n x2p x2n cm2 cm2 vcmi vcmo vbp vbpc vbnc vbn p1 p1b p2 p2b p1e p2e bl_sec2
xsec3 VDD VSS outp outn x3p x3n x3p x3n cm3 cm3 vcmi vcmo vbp vbpc vbnc vbn p1 p1b p2 p2b p1e p2e bl_sec3

* WIRE LOADS
* state and output nets run between the blocks
Cw_outp outp VSS 20f
Cw_outn outn VSS 20f
Cw_x1p x1p VSS 20f
Cw_x1n x1n VSS 20f
Cw_x2p x2p VSS 20f
Cw_x2n x2n VSS 20f
Cw_x3p x3p VSS 20f
Cw_x3n x3n VSS 20f

* clk_ref and en run from the pads to the divider
Cw_clk_ref clk_ref VSS 50f
Cw_en en VSS 50f
Cw_clk clk VSS 10f

* Clock and bias lines are metal 2 at 0.2 fF/um, which is area, fringe and both neighbours of a 0.3 um line
* at 0.3 um spacing in the kit's extraction rules. The four ladder blocks sit in a row about 900 um long,
* with the clock generator and the bias at one end.
* phases: the 900 um run and a 200 um branch into each block, 1700 um
Cw_p1 p1 VSS 340f
Cw_p1b p1b VSS 340f
Cw_p2 p2 VSS 340f
Cw_p2b p2b VSS 340f
Cw_p1e p1e VSS 340f
Cw_p2e p2e VSS 340f
* the early complements drive nothing in the ladder and end 50 um from the generator
Cw_p1eb p1eb VSS 10f
Cw_p2eb p2eb VSS 10f

* OTA bias: the 900 um run and a 100 um branch to each amplifier, 1300 um
Cw_vbp vbp VSS 260f
Cw_vbpc vbpc VSS 260f
Cw_vbnc vbnc VSS 260f
Cw_vbn vbn VSS 260f
* common-mode references reach every switch return, as the phases do
Cw_vcmi vcmi VSS 340f
Cw_vcmo vcmo VSS 340f
.ends botladder
