.subckt bl_ota VDD VSS inp inn outp outn vcmo vbp vbpc vbnc vbn p1 p1b p2 p2b cms cmc params: k=1

* INPUT PAIR
* Bodies are tied to the tail, so the pair keeps its headroom at ss and -40 C.
Xtail tails vbp VDD VDD sky130_fd_pr__pfet_01v8_lvt w={300*k} l=1 ad={87*k} as={87*k} pd={600*k+0.58} ps={600*k+0.58} $ 10 bias units, 100 uA per k
Xtailc tail vbpc tails VDD sky130_fd_pr__pfet_01v8_lvt w={240*k} l=1 ad={69.6*k} as={69.6*k} pd={480*k+0.58} ps={480*k+0.58} $ 10 units, holds the tail at the bias branch drain voltage
Xinp foldn inp tail tail sky130_fd_pr__pfet_01v8_lvt w={100*k} l=0.5 ad={29*k} as={29*k} pd={200*k+0.58} ps={200*k+0.58} $ gm/Id near 13, L=0.5 for output resistance
Xinn foldp inn tail tail sky130_fd_pr__pfet_01v8_lvt w={100*k} l=0.5 ad={29*k} as={29*k} pd={200*k+0.58} ps={200*k+0.58} $ gm/Id near 13, L=0.5 for output resistance

* FOLDING SINKS
* Half of each sink follows the common-mode feedback and half the bias line.
Xsinkp foldp vbn VSS VSS sky130_fd_pr__nfet_01v8 w={70*k} l=2 ad={20.3*k} as={20.3*k} pd={140*k+0.58} ps={140*k+0.58} $ 4.375 units, half of 87.5 uA per k
Xsinkn foldn vbn VSS VSS sky130_fd_pr__nfet_01v8 w={70*k} l=2 ad={20.3*k} as={20.3*k} pd={140*k+0.58} ps={140*k+0.58} $ 4.375 units
Xcmp foldp cmc VSS VSS sky130_fd_pr__nfet_01v8 w={70*k} l=2 ad={20.3*k} as={20.3*k} pd={140*k+0.58} ps={140*k+0.58} $ 4.375 units, CMFB half
Xcmn foldn cmc VSS VSS sky130_fd_pr__nfet_01v8 w={70*k} l=2 ad={20.3*k} as={20.3*k} pd={140*k+0.58} ps={140*k+0.58} $ 4.375 units, CMFB half

* NMOS CASCODES
Xncp outp vbnc foldp VSS sky130_fd_pr__nfet_01v8_lvt w={60*k} l=2 ad={17.4*k} as={17.4*k} pd={120*k+0.58} ps={120*k+0.58} $ 3.75 units, 37.5 uA per k, L=2 for output resistance
Xncn outn vbnc foldn VSS sky130_fd_pr__nfet_01v8_lvt w={60*k} l=2 ad={17.4*k} as={17.4*k} pd={120*k+0.58} ps={120*k+0.58} $ 3.75 units

* PMOS CASCODE LOADS
Xpsp srcp vbp VDD VDD sky130_fd_pr__pfet_01v8_lvt w={112.5*k} l=1 ad={32.625*k} as={32.625*k} pd={225*k+0.58} ps={225*k+0.58} $ 3.75 units, 37.5 uA per k
Xpsn srcn vbp VDD VDD sky130_fd_pr__pfet_01v8_lvt w={112.5*k} l=1 ad={32.625*k} as={32.625*k} pd={225*k+0.58} ps={225*k+0.58} $ 3.75 units
Xpcp outp vbpc srcp VDD sky130_fd_pr__pfet_01v8_lvt w={180*k} l=2 ad={52.2*k} as={52.2*k} pd={360*k+0.58} ps={360*k+0.58} $ 3.75 units, L=2 for output resistance
Xpcn outn vbpc srcn VDD sky130_fd_pr__pfet_01v8_lvt w={180*k} l=2 ad={52.2*k} as={52.2*k} pd={360*k+0.58} ps={360*k+0.58} $ 3.75 units

* CMFB SENSE CAPACITORS
* cms is the sense node and cmc the gate of the controlled sinks. The parent ties them together; they are two
* ports only so that a bench can break the common-mode loop. The node has no DC path, so an operating point
* leaves it undefined and the common mode takes about ten clocks to settle.
Xccp outp cms sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ 250 fF
Xccn outn cms sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* CMFB BANK A, ACROSS IN P1, REFRESHED IN P2
Xcap outp p1 sap VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small switches keep charge injection on cms low
Xcapp outp p1b sap VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcan outn p1 san VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcanp outn p1b san VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcag cms p1 sag VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrap vcmo p2 sap VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrapp vcmo p2b sap VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xran vcmo p2 san VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xranp vcmo p2b san VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xrag vbn p2 sag VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsap sap sag sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ equal to the sense capacitor, so a refresh moves cms by half the error
Xsan san sag sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* CMFB BANK B, ACROSS IN P2, REFRESHED IN P1
Xcbp outp p2 sbp VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcbpp outp p2b sbp VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcbn outn p2 sbn VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcbnp outn p2b sbn VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcbg cms p2 sbg VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrbp vcmo p1 sbp VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrbpp vcmo p1b sbp VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xrbn vcmo p1 sbn VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrbnp vcmo p1b sbn VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xrbg vbn p1 sbg VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsbp sbp sbg sky130_fd_pr__cap_mim_m3_1 w=11 l=11
Xsbn sbn sbg sky130_fd_pr__cap_mim_m3_1 w=11 l=11

.ends bl_ota
