.subckt bl_ota VDD VSS inp inn outp outn vcmo vbp vbpc vbnc vbn p1 p1b p2 p2b cms cmc params: k=1 load={110*k} wpair={320*k} lpair=0.5 sink_ratio=1.25
+ tail_ua={100*k/sink_ratio} branch_ua={100*k-50*k/sink_ratio}

* INPUT PAIR
* Bodies are tied to the tail, so the pair keeps its headroom at ss and -40 C. wpair and lpair size the pair
* apart from k (320 um per k at L=0.5 unless given), and load sets the output load units on each side.
Xtail tails vbp VDD VDD sky130_fd_pr__pfet_01v8_lvt w={2.4*tail_ua} l=2 ad={0.696*tail_ua} as={0.696*tail_ua} pd={4.8*tail_ua+0.58} ps={4.8*tail_ua+0.58} $ 8 PMOS units per 80 uA
Xtailc tail vbpc tails VDD sky130_fd_pr__pfet_01v8_lvt w={2*tail_ua} l=0.5 ad={0.58*tail_ua} as={0.58*tail_ua} pd={4*tail_ua+0.58} ps={4*tail_ua+0.58} $ the PMOS cascodes' current per square; leaves Xtail 99 mV over Vdsat at ss, -40 C
Xinp foldn inp tail tail sky130_fd_pr__pfet_01v8_lvt w={wpair} l={lpair} ad={0.29*wpair} as={0.29*wpair} pd={2*wpair+0.58} ps={2*wpair+0.58} $ gm/Id 14.5 at 125 C, 16.5 at 27 C
Xinn foldp inn tail tail sky130_fd_pr__pfet_01v8_lvt w={wpair} l={lpair} ad={0.29*wpair} as={0.29*wpair} pd={2*wpair+0.58} ps={2*wpair+0.58} $ 16 fingers of 20 um per k

* FOLDING SINKS
* 100 uA per side and k, sink_ratio times the tail, so under full steering the cascodes keep the sinks' current
* less the tail's (20 uA per k at the default 1.25). The tail and the output branches share the rest of the
* 200 uA per k, so a lower ratio buys input gm at the same supply current. The sinks are nfet_01v8_lvt at
* L=4: in this kit's noise model the standard-threshold NMOS has two to three times its thermal noise, and the
* sinks are the largest noise source of the amplifier.
Xsinkp foldp vbn VSS VSS sky130_fd_pr__nfet_01v8_lvt w={50*k} l=4 ad={14.5*k} as={14.5*k} pd={100*k+0.58} ps={100*k+0.58} $ 5 NMOS units, Vdsat 0.21 V at ss 125 C
Xsinkn foldn vbn VSS VSS sky130_fd_pr__nfet_01v8_lvt w={50*k} l=4 ad={14.5*k} as={14.5*k} pd={100*k+0.58} ps={100*k+0.58} $ 5 NMOS units
Xcmp foldp cmc VSS VSS sky130_fd_pr__nfet_01v8_lvt w={50*k} l=4 ad={14.5*k} as={14.5*k} pd={100*k+0.58} ps={100*k+0.58} $ 5 units on the CMFB
Xcmn foldn cmc VSS VSS sky130_fd_pr__nfet_01v8_lvt w={50*k} l=4 ad={14.5*k} as={14.5*k} pd={100*k+0.58} ps={100*k+0.58} $ 5 units on the CMFB

* NMOS CASCODES
Xncp outp vbnc foldp VSS sky130_fd_pr__nfet_01v8_lvt w={2*branch_ua} l=1 ad={0.58*branch_ua} as={0.58*branch_ua} pd={4*branch_ua+0.58} ps={4*branch_ua+0.58} $ Vdsat 0.12 V at ss 125 C
Xncn outn vbnc foldn VSS sky130_fd_pr__nfet_01v8_lvt w={2*branch_ua} l=1 ad={0.58*branch_ua} as={0.58*branch_ua} pd={4*branch_ua+0.58} ps={4*branch_ua+0.58} $ L=1 for output resistance

* PMOS CASCODE LOADS
Xpsp srcp vbp VDD VDD sky130_fd_pr__pfet_01v8_lvt w={2.4*branch_ua} l=2 ad={0.696*branch_ua} as={0.696*branch_ua} pd={4.8*branch_ua+0.58} ps={4.8*branch_ua+0.58} $ 6 PMOS units per 60 uA
Xpsn srcn vbp VDD VDD sky130_fd_pr__pfet_01v8_lvt w={2.4*branch_ua} l=2 ad={0.696*branch_ua} as={0.696*branch_ua} pd={4.8*branch_ua+0.58} ps={4.8*branch_ua+0.58}
Xpcp outp vbpc srcp VDD sky130_fd_pr__pfet_01v8_lvt w={4*branch_ua} l=1 ad={1.16*branch_ua} as={1.16*branch_ua} pd={8*branch_ua+0.58} ps={8*branch_ua+0.58} $ Vdsat 0.15 V at ss 125 C, passives low
Xpcn outn vbpc srcn VDD sky130_fd_pr__pfet_01v8_lvt w={4*branch_ua} l=1 ad={1.16*branch_ua} as={1.16*branch_ua} pd={8*branch_ua+0.58} ps={8*branch_ua+0.58} $ L=1 for output resistance

* OUTPUT LOAD
* By default 110 units of 18 fF per k on each output, the network's unit, placed in the amplifier so that
* every user sees it. Without it the switches in series with the network capacitors leave the output node
* bare above about 100 MHz, and the amplifier's noise there sets the node's noise.
Xclp VSS outp sky130_fd_pr__cap_mim_m3_1 w=2.85 l=2.85 m={load} mult={load}
Xcln VSS outn sky130_fd_pr__cap_mim_m3_1 w=2.85 l=2.85 m={load} mult={load}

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
* The bank is equal to the sense capacitors, but cms also carries the gates of the controlled sinks (2.35 pF
* per k at 27 C), so each refresh moves cms by about 15% of its error for k=1 and 9% for k=2.
Xsap sap sag sky130_fd_pr__cap_mim_m3_1 w=11 l=11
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
