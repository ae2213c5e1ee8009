botladder bias start-up from fast and slow supply ramps, four amplifiers on the bias lines
.include cells/bl_bias.spice
.include cells/bl_ota.spice

* FAST RAMP, 1 US
vddf vddf 0 pwl(0 0 1u {vdd})
xbiasf vddf 0 vddf vbpf vbpcf vbncf vbnf vcmif vcmof bl_bias
xtermf vddf 0 vcmif vcmif otf1p otf1n vcmof vbpf vbpcf vbncf vbnf vddf 0 0 vddf cmf1 cmf1 bl_ota k=2
xsec1f vddf 0 vcmif vcmif otf2p otf2n vcmof vbpf vbpcf vbncf vbnf vddf 0 0 vddf cmf2 cmf2 bl_ota k=1
xsec2f vddf 0 vcmif vcmif otf3p otf3n vcmof vbpf vbpcf vbncf vbnf vddf 0 0 vddf cmf3 cmf3 bl_ota k=1
xsec3f vddf 0 vcmif vcmif otf4p otf4n vcmof vbpf vbpcf vbncf vbnf vddf 0 0 vddf cmf4 cmf4 bl_ota k=1

* SLOW RAMP, 1 MS
vdds vdds 0 pwl(0 0 1m {vdd})
xbiass vdds 0 vdds vbps vbpcs vbncs vbns vcmis vcmos bl_bias
xterms vdds 0 vcmis vcmis ots1p ots1n vcmos vbps vbpcs vbncs vbns vdds 0 0 vdds cms1 cms1 bl_ota k=2
xsec1s vdds 0 vcmis vcmis ots2p ots2n vcmos vbps vbpcs vbncs vbns vdds 0 0 vdds cms2 cms2 bl_ota k=1
xsec2s vdds 0 vcmis vcmis ots3p ots3n vcmos vbps vbpcs vbncs vbns vdds 0 0 vdds cms3 cms3 bl_ota k=1
xsec3s vdds 0 vcmis vcmis ots4p ots4n vcmos vbps vbpcs vbncs vbns vdds 0 0 vdds cms4 cms4 bl_ota k=1

* BIAS LINE WIRES
* the top level's estimate for each line
cwf1 vbpf 0 260f
cwf2 vbpcf 0 260f
cwf3 vbncf 0 260f
cwf4 vbnf 0 260f
cwf5 vcmif 0 340f
cwf6 vcmof 0 340f
cws1 vbps 0 260f
cws2 vbpcs 0 260f
cws3 vbncs 0 260f
cws4 vbns 0 260f
cws5 vcmis 0 340f
cws6 vcmos 0 340f

* REPLICA SINKS
* Each replica is one core unit with its cascode, so it carries the reference current.
xrepf repfd vbnf 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrepfc repfc vbncf repfd 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
vmf vddf repfc 0
xreps repsd vbns 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrepsc repsc vbncs repsd 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
vms vdds repsc 0

.control
set num_threads=1
save vddf vdds vbpf vbpcf vbncf vbnf vcmif vcmof vbps vbpcs vbncs vbns vcmis vcmos vmf#branch vms#branch
+ @m.xbiasf.xst1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xbiasf.xst2.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xbiass.xst1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xbiass.xst2.msky130_fd_pr__nfet_01v8_lvt[id]
tran 20n 1.2m 0 1u
rusage time

* A window past the last time point still returns a number, so the end time is checked first.
let tend = time[length(time)-1]
let fails = 0
if tend < 1.2m
  echo "startup: transient stopped at $&tend s"
  let fails = fails + 1
end

* START-UP LEG
let legf = abs(@m.xbiasf.xst1.msky130_fd_pr__nfet_01v8_lvt[id]) + abs(@m.xbiasf.xst2.msky130_fd_pr__nfet_01v8_lvt[id])
let legs = abs(@m.xbiass.xst1.msky130_fd_pr__nfet_01v8_lvt[id]) + abs(@m.xbiass.xst2.msky130_fd_pr__nfet_01v8_lvt[id])
let imf = vmf#branch
let ims = vms#branch

* AFTER SETTLING
* Every figure is the mean over the last 50 us. It must match the 50 us before within 5 mV or 10 nA, else
* the bias is still moving. A reference stuck at zero current drifts by a millivolt or two on leakage in that
* time, and still gives its figures. A failed measure keeps its old value, so each starts from
* an impossible one.
foreach copy f s
  let now_drop_vbp = vdd$copy - vbp$copy
  let now_drop_vbpc = vdd$copy - vbpc$copy
  let now_vbnc = vbnc$copy
  let now_vbn = vbn$copy
  let now_vcmi = vcmi$copy
  let now_vcmo = vcmo$copy
  let now_supply = vdd$copy
  let now_im = im$copy
  let now_leg = leg$copy
  foreach quantity drop_vbp drop_vbpc vbnc vbn vcmi vcmo supply im leg
    let early$copy$quantity = 1e30
    let late$copy$quantity = 1e30
    meas tran early$copy$quantity avg now_$quantity from=1.1m to=1.15m
    meas tran late$copy$quantity avg now_$quantity from=1.15m to=1.2m
    if late$copy$quantity > 1e29 or early$copy$quantity > 1e29
      echo "startup: no mean of $quantity in copy $copy"
      let fails = fails + 1
    end
  end
  foreach quantity drop_vbp drop_vbpc vbnc vbn vcmi vcmo
    if abs(late$copy$quantity - early$copy$quantity) > 5m
      echo "startup: $quantity of copy $copy has not settled"
      let fails = fails + 1
    end
  end
  let late{$copy}pct_vcmi = 100 * late{$copy}vcmi / late{$copy}supply
  let late{$copy}pct_vcmo = 100 * late{$copy}vcmo / late{$copy}supply
  foreach quantity im leg
    if abs(late$copy$quantity - early$copy$quantity) > 10n
      echo "startup: $quantity of copy $copy has not settled"
      let fails = fails + 1
    end
  end
end

* REPORT
* worst of the two ramps, each bias line as its lowest and highest value
if fails > 0
  echo "startup: $&fails checks failed, no figures printed"
else
  let iref_ua = 1e6 * min(latefim, latesim)
  let istartup_ua = 1e6 * max(latefleg, latesleg)
  echo "iref_ua = $&iref_ua"
  echo "istartup_ua = $&istartup_ua"
  foreach quantity drop_vbp drop_vbpc vbnc vbn pct_vcmi pct_vcmo
    let low = min(latef$quantity, lates$quantity)
    let high = max(latef$quantity, lates$quantity)
    echo "{$quantity}_min = $&low"
    echo "{$quantity}_max = $&high"
  end
end
.endc

.end
