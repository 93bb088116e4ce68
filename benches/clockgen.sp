ratrim clockgen: non-overlap gaps, clkd placement and phase edges

* CORNER
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=3.3 vdig=1.2

.options method=gear reltol=1e-4
.include ../cells/clockgen.spice

* DEVICE UNDER TEST
XCG clk p1 p1b p2 p2b clkd clkhb vdda vddq vddd 0 clockgen

* SWITCH-GATE SUPPLY MODEL
vqm vdda vq0 0
rq vq0 vddq 100k
cq vddq 0 20p

* PHASE LOADS
XL1 vs p1 vs 0 sg13_hv_nmos w=20u l=0.45u ng=20
XL2 vs p1b vs 0 sg13_hv_nmos w=20u l=0.45u ng=20
XL3 vs p2 vs 0 sg13_hv_nmos w=20u l=0.45u ng=20
XL4 vs p2b vs 0 sg13_hv_nmos w=20u l=0.45u ng=20
cw1 p1 0 0.3p
cw2 p1b 0 0.3p
cw3 p2 0 0.3p
cw4 p2b 0 0.3p
cl clkd 0 50f

* SUPPLIES AND CLOCK
vdda vdda 0 {vdd}
vddd vddd 0 {vdig}
vs vs 0 1.4
vclk clks 0 pulse(0 {vdig} 1u 2n 2n 2.498u 5u) $ rises at 1, 6 and 11 us
rclk clks clk 2k

* START STATE WITH CLK LOW
* A guess for the operating point only, so 3.3 V serves every supply corner.
.nodeset v(xcg.clkh)=0 v(xcg.clkhb)=3.3 v(p1)=0 v(p2)=3.3 v(p1b)=3.3 v(p2b)=0

.control
set num_threads=1
tran 1n 16u 0 10n
rusage time trantime tranpoints accept rejected traniter

meas tran vq_max max v(vddq) from=5u to=16u
meas tran vq_min min v(vddq) from=5u to=16u
meas tran vd_max max v(vddd) from=5u to=16u
meas tran ia_avg avg i(vdda) from=6u to=16u
meas tran id_avg avg i(vddd) from=6u to=16u
meas tran iq_avg avg i(vqm) from=6u to=16u
let lo = 0.1 * vq_max
let hi = 0.9 * vq_max
let mid = 0.5 * vd_max
let gap_p2_p1_ns = 1e3
let gap_p1_p2_ns = 1e3
let clkd_after_p2_ns = 1e3
let clkd_before_p1_ns = 1e3
let edge_max_ns = 0

* TWO CLOCK PERIODS
foreach rise 6u 11u
  meas tran p2_fall when v(p2)=$&lo fall=1 td=$rise
  meas tran p1_rise when v(p1)=$&lo rise=1 td=$rise
  meas tran clkd_rise when v(clkd)=$&mid rise=1 td=$rise
  meas tran p1_fall when v(p1)=$&lo fall=1 td=$rise
  meas tran p2_rise when v(p2)=$&lo rise=1 td=$rise
  meas tran p1_tr trig v(p1) val=$&lo rise=1 td=$rise targ v(p1) val=$&hi rise=1 td=$rise
  meas tran p1_tf trig v(p1) val=$&hi fall=1 td=$rise targ v(p1) val=$&lo fall=1 td=$rise
  meas tran p1b_tr trig v(p1b) val=$&lo rise=1 td=$rise targ v(p1b) val=$&hi rise=1 td=$rise
  meas tran p1b_tf trig v(p1b) val=$&hi fall=1 td=$rise targ v(p1b) val=$&lo fall=1 td=$rise
  meas tran p2_tr trig v(p2) val=$&lo rise=1 td=$rise targ v(p2) val=$&hi rise=1 td=$rise
  meas tran p2_tf trig v(p2) val=$&hi fall=1 td=$rise targ v(p2) val=$&lo fall=1 td=$rise
  meas tran p2b_tr trig v(p2b) val=$&lo rise=1 td=$rise targ v(p2b) val=$&hi rise=1 td=$rise
  meas tran p2b_tf trig v(p2b) val=$&hi fall=1 td=$rise targ v(p2b) val=$&lo fall=1 td=$rise
  let gap = (p1_rise - p2_fall) * 1e9
  let after = (clkd_rise - p2_fall) * 1e9
  let before = (p1_rise - clkd_rise) * 1e9
  let gap2 = (p2_rise - p1_fall) * 1e9
  echo "period at $rise: gap_p2_p1_ns=$&gap gap_p1_p2_ns=$&gap2 clkd_after_p2_ns=$&after clkd_before_p1_ns=$&before"
  if gap < gap_p2_p1_ns
    let gap_p2_p1_ns = gap
  end
  if gap2 < gap_p1_p2_ns
    let gap_p1_p2_ns = gap2
  end
  if after < clkd_after_p2_ns
    let clkd_after_p2_ns = after
  end
  if before < clkd_before_p1_ns
    let clkd_before_p1_ns = before
  end
  foreach edge p1_tr p1_tf p1b_tr p1b_tf p2_tr p2_tf p2b_tr p2b_tf
    if $edge * 1e9 > edge_max_ns
      let edge_max_ns = $edge * 1e9
    end
  end
end

let gap_ns = gap_p2_p1_ns
if gap_p1_p2_ns < gap_ns
  let gap_ns = gap_p1_p2_ns
end
let ia_ua = -(ia_avg + iq_avg) * 1e6
let id_ua = -id_avg * 1e6
let iq_ua = iq_avg * 1e6
print vq_min vq_max ia_ua id_ua iq_ua
echo "gap_p2_p1_ns = $&gap_p2_p1_ns"
echo "gap_p1_p2_ns = $&gap_p1_p2_ns"
echo "gap_ns = $&gap_ns"
echo "clkd_after_p2_ns = $&clkd_after_p2_ns"
echo "clkd_before_p1_ns = $&clkd_before_p1_ns"
echo "edge_max_ns = $&edge_max_ns"
.endc
.end
