botladder clocks: non-overlap gaps and early-phase leads of the running filter with its real switch loads
.include cells/bl_swn.spice
.include cells/bl_tg.spice
.include cells/bl_ota.spice
.include cells/bl_bias.spice
.include cells/bl_clkdiv.spice
.include cells/bl_clkgen.spice
.include cells/bl_term.spice
.include cells/bl_sec1.spice
.include cells/bl_sec2.spice
.include cells/bl_sec3.spice
.include cells/botladder.spice
.include benches/fixture.spice

* SOURCES
vdd VDD 0 {vdd}
vcm cm 0 {vdd/2}
xfix VDD outp outn p1 p1b p2 p2b p1e p2e clk_ref en bl_fixture_cells
xdut VDD 0 inp inn outp outn p1 p1b p2 p2b p1e p2e clk_ref en botladder
rsp cm inp 1k
rsn cm inn 1k

* The divider is released at about 1 us, and its first full period ends before 2 us.
.tran 0.1n 4.05u 0 0.2n
.options method=gear
.save v(VDD) v(clk_ref) v(p1) v(p1b) v(p2) v(p2b) v(p1e) v(p2e)
.control
set num_threads=1
run
rusage time

* Every edge is taken where it crosses half the supply. A failed measure keeps its old value, so each one
* starts from -1 and is checked.
let vs = vecmax(v(VDD))
let vmid = vs / 2
let fails = 0
let line1 = v(p1)
let line2 = v(p2)
let inverse1 = vs - v(p1b)
let inverse2 = vs - v(p2b)
let early1 = v(p1e)
let early2 = v(p2e)
let start = 2u

* PERIOD
* The divider halves the reference, so p1 must repeat at exactly twice the reference period.
let ref_a = -1
let ref_b = -1
meas tran ref_a when v(clk_ref)=$&vmid rise=1 td=$&start
meas tran ref_b when v(clk_ref)=$&vmid rise=5 td=$&start
if ref_a < 0 or ref_b < 0
  let fails = fails + 1
end
let expected = (ref_b - ref_a) / 2
let period_err = 0
let rise_last = -1
meas tran rise_last when v(p1)=$&vmid rise=1 td=$&start
if rise_last < 0
  let fails = fails + 1
end
foreach cycle 2 3 4
  let rise_next = -1
  meas tran rise_next when v(p1)=$&vmid rise=$cycle td=$&start
  if rise_next < 0
    let fails = fails + 1
  end
  let error = abs(rise_next - rise_last - expected) / expected
  if error > period_err
    let period_err = error
  end
  let rise_last = rise_next
end

* REFERENCE EDGES
* clk_ref's 10 to 90% times at the divider input, which the long transients' reference source copies
let low = 0.1 * vs
let high = 0.9 * vs
let ref_low = -1
let ref_high = -1
meas tran ref_low when v(clk_ref)=$&low rise=1 td=$&start
meas tran ref_high when v(clk_ref)=$&high rise=1 td=$&start
if ref_low < 0 or ref_high < 0 or ref_high < ref_low
  let fails = fails + 1
end
let ref_rise = ref_high - ref_low
let ref_high = -1
let ref_low = -1
meas tran ref_high when v(clk_ref)=$&high fall=1 td=$&start
meas tran ref_low when v(clk_ref)=$&low fall=1 td=$&start
if ref_low < 0 or ref_high < 0 or ref_low < ref_high
  let fails = fails + 1
end
let ref_fall = ref_low - ref_high

* GAPS AND LEADS
* In each of four periods: the later of the two edges that end a phase (p1 falling, p1b rising) against the
* earliest and latest of the three that start the other (p2 and p2e rising, p2b falling), and the early
* line's fall against both edges that end its own phase.
let gap_min = 1
let gap_max = 0
let lead_min = 1
foreach cycle 1 2 3 4
  foreach one 1 2
    if $one = 1
      set two = 2
    else
      set two = 1
    end
    let end_a = -1
    let end_b = -1
    let end_e = -1
    meas tran end_a when line$one=$&vmid fall=$cycle td=$&start
    meas tran end_b when inverse$one=$&vmid fall=$cycle td=$&start
    meas tran end_e when early$one=$&vmid fall=$cycle td=$&start
    if end_a < 0 or end_b < 0 or end_e < 0
      let fails = fails + 1
    end
    let last_end = max(end_a, end_b)
    let first_end = min(end_a, end_b)
    let lead = first_end - end_e
    if lead < lead_min
      let lead_min = lead
    end
    let begin_a = -1
    let begin_b = -1
    let begin_e = -1
    meas tran begin_a when line$two=$&vmid rise=1 td=$&end_e
    meas tran begin_b when inverse$two=$&vmid rise=1 td=$&end_e
    meas tran begin_e when early$two=$&vmid rise=1 td=$&end_e
    if begin_a < 0 or begin_b < 0 or begin_e < 0
      let fails = fails + 1
    end
    let gap = min(begin_a, min(begin_b, begin_e)) - last_end
    if gap < gap_min
      let gap_min = gap
    end
    let gap = max(begin_a, max(begin_b, begin_e)) - first_end
    if gap > gap_max
      let gap_max = gap
    end
  end
end

* REPORT
if fails > 0
  echo "clocks: $&fails measurements failed, no figures printed"
else
  let gap_min_ns = 1e9 * gap_min
  let gap_max_ns = 1e9 * gap_max
  let lead_min_ns = 1e9 * lead_min
  let period_err_pct = 100 * period_err
  let ref_rise_ps = 1e12 * ref_rise
  let ref_fall_ps = 1e12 * ref_fall
  echo "gap_min_ns = $&gap_min_ns"
  echo "gap_max_ns = $&gap_max_ns"
  echo "lead_min_ns = $&lead_min_ns"
  echo "period_err_pct = $&period_err_pct"
  echo "ref_rise_ps = $&ref_rise_ps"
  echo "ref_fall_ps = $&ref_fall_ps"
end
.endc
.end
