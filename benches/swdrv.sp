ratrim swdrv and swdrv2: enable and phase to switch gate, and FSM lines that change after p1 rises

* CORNER
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=3.3 vdig=1.2
.csparam vdig={vdig}

.options method=gear reltol=1e-4
.include ../cells/clockgen.spice
.include ../cells/swdrv.spice
.include ../cells/swdrv2.spice

* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vdig}
rq vdda vddq 100k
cq vddq 0 20p
vs vs 0 1.4

* PHASES FROM THE CLOCK GENERATOR
* clk rises at 1, 6 and 11 us, so p1 is high from about 1.0 to 3.5, 6.0 to 8.5 and 11.0 to 13.5 us.
XCG clk p1 p1b p2 p2b clkd clkhb vdda vddq vddd 0 clockgen
XWP1 p1 0 cparasitic c=300f
XWP2 p2 0 cparasitic c=300f
ccd clkd 0 50f
vclk clks 0 pwl(0 0 1u 0 1.002u {vdig} 3.5u {vdig} 3.502u 0 6u 0 6.002u {vdig} 8.5u {vdig} 8.502u 0
+ 11u 0 11.002u {vdig} 13.5u {vdig} 13.502u 0)
rclk clks clk 2k
* A guess at 3.3 V serves every supply corner: ngspice 45 rejects a .nodeset value taken from {vdd}.
.nodeset v(xcg.clkh)=0 v(xcg.clkhb)=3.3 v(p1)=0 v(p2)=3.3 v(p1b)=3.3 v(p2b)=0

* DRIVERS ON TIME
XD1 en1 p1 p1b sw swb vddq 0 swdrv
XD2 en1 en2 p1 p2 p1b p2b sw2 swb2 vddq 0 swdrv2

* ENABLES THROUGH THE LOGIC DRIVE
* en1 set in p2 (4.5u), cleared in p2 (9.5u), set inside p1 (12.0u), cleared inside p1 (13.0u)
ven1 en1s 0 pwl(0 0 4.5u 0 4.501u {vdig} 9.5u {vdig} 9.501u 0 12.0u 0 12.001u {vdig} 13.0u {vdig}
+ 13.001u 0)
ren1 en1s en1 2k
ven2 en2s 0 pwl(0 0 7.0u 0 7.001u {vdig} 12.5u {vdig} 12.501u 0)
ren2 en2s en2 2k

* LATE LINES IN THE SECOND P1
* Lines XF and XG were high in the cycle before and fall at tf and tg, lines XR rise at tr. The
* control section places the edges against the measured p1 rise.
.param tf0=7u tf1=7u tf2=7u tf3=7u tf4=7u tf5=7u
.param tg0=7u tg1=7u tg2=7u tg3=7u tg4=7u tg5=7u
.param tr0=7u tr1=7u tr2=7u tr3=7u tr4=7u tr5=7u
XF0 ef0 p1 p1b sf0 sfb0 vddq 0 swdrv
XF1 ef1 p1 p1b sf1 sfb1 vddq 0 swdrv
XF2 ef2 p1 p1b sf2 sfb2 vddq 0 swdrv
XF3 ef3 p1 p1b sf3 sfb3 vddq 0 swdrv
XF4 ef4 p1 p1b sf4 sfb4 vddq 0 swdrv
XF5 ef5 p1 p1b sf5 sfb5 vddq 0 swdrv
XG0 eg0 0 p1 p2 p1b p2b sg0 sgb0 vddq 0 swdrv2
XG1 eg1 0 p1 p2 p1b p2b sg1 sgb1 vddq 0 swdrv2
XG2 eg2 0 p1 p2 p1b p2b sg2 sgb2 vddq 0 swdrv2
XG3 eg3 0 p1 p2 p1b p2b sg3 sgb3 vddq 0 swdrv2
XG4 eg4 0 p1 p2 p1b p2b sg4 sgb4 vddq 0 swdrv2
XG5 eg5 0 p1 p2 p1b p2b sg5 sgb5 vddq 0 swdrv2
XR0 er0 p1 p1b sr0 srb0 vddq 0 swdrv
XR1 er1 p1 p1b sr1 srb1 vddq 0 swdrv
XR2 er2 p1 p1b sr2 srb2 vddq 0 swdrv
XR3 er3 p1 p1b sr3 srb3 vddq 0 swdrv
XR4 er4 p1 p1b sr4 srb4 vddq 0 swdrv
XR5 er5 p1 p1b sr5 srb5 vddq 0 swdrv
vlf0 lf0 0 pwl(0 {vdig} {tf0} {vdig} {tf0+1n} 0)
vlf1 lf1 0 pwl(0 {vdig} {tf1} {vdig} {tf1+1n} 0)
vlf2 lf2 0 pwl(0 {vdig} {tf2} {vdig} {tf2+1n} 0)
vlf3 lf3 0 pwl(0 {vdig} {tf3} {vdig} {tf3+1n} 0)
vlf4 lf4 0 pwl(0 {vdig} {tf4} {vdig} {tf4+1n} 0)
vlf5 lf5 0 pwl(0 {vdig} {tf5} {vdig} {tf5+1n} 0)
vlg0 lg0 0 pwl(0 {vdig} {tg0} {vdig} {tg0+1n} 0)
vlg1 lg1 0 pwl(0 {vdig} {tg1} {vdig} {tg1+1n} 0)
vlg2 lg2 0 pwl(0 {vdig} {tg2} {vdig} {tg2+1n} 0)
vlg3 lg3 0 pwl(0 {vdig} {tg3} {vdig} {tg3+1n} 0)
vlg4 lg4 0 pwl(0 {vdig} {tg4} {vdig} {tg4+1n} 0)
vlg5 lg5 0 pwl(0 {vdig} {tg5} {vdig} {tg5+1n} 0)
vlr0 lr0 0 pwl(0 0 {tr0} 0 {tr0+1n} {vdig})
vlr1 lr1 0 pwl(0 0 {tr1} 0 {tr1+1n} {vdig})
vlr2 lr2 0 pwl(0 0 {tr2} 0 {tr2+1n} {vdig})
vlr3 lr3 0 pwl(0 0 {tr3} 0 {tr3+1n} {vdig})
vlr4 lr4 0 pwl(0 0 {tr4} 0 {tr4+1n} {vdig})
vlr5 lr5 0 pwl(0 0 {tr5} 0 {tr5+1n} {vdig})
rlf0 lf0 ef0 2k
rlf1 lf1 ef1 2k
rlf2 lf2 ef2 2k
rlf3 lf3 ef3 2k
rlf4 lf4 ef4 2k
rlf5 lf5 ef5 2k
rlg0 lg0 eg0 2k
rlg1 lg1 eg1 2k
rlg2 lg2 eg2 2k
rlg3 lg3 eg3 2k
rlg4 lg4 eg4 2k
rlg5 lg5 eg5 2k
rlr0 lr0 er0 2k
rlr1 lr1 er1 2k
rlr2 lr2 er2 2k
rlr3 lr3 er3 2k
rlr4 lr4 er4 2k
rlr5 lr5 er5 2k

* SWITCH LOADS
XL1 vs sw vs 0 sg13_hv_nmos w=8u l=0.45u ng=4
XL2 vs swb vs 0 sg13_hv_nmos w=8u l=0.45u ng=4
XL3 vs sw2 vs 0 sg13_hv_nmos w=8u l=0.45u ng=4
XL4 vs swb2 vs 0 sg13_hv_nmos w=8u l=0.45u ng=4
* The late lines drive the lightest load of the macro (one bus switch and its 20 fF wire on sw, a
* copier dummy on swb), with which a stale line sets the latch soonest.
XLF0 vs sf0 vs 0 sg13_hv_nmos w=1u l=0.45u
XLF1 vs sf1 vs 0 sg13_hv_nmos w=1u l=0.45u
XLF2 vs sf2 vs 0 sg13_hv_nmos w=1u l=0.45u
XLF3 vs sf3 vs 0 sg13_hv_nmos w=1u l=0.45u
XLF4 vs sf4 vs 0 sg13_hv_nmos w=1u l=0.45u
XLF5 vs sf5 vs 0 sg13_hv_nmos w=1u l=0.45u
XLG0 vs sg0 vs 0 sg13_hv_nmos w=1u l=0.45u
XLG1 vs sg1 vs 0 sg13_hv_nmos w=1u l=0.45u
XLG2 vs sg2 vs 0 sg13_hv_nmos w=1u l=0.45u
XLG3 vs sg3 vs 0 sg13_hv_nmos w=1u l=0.45u
XLG4 vs sg4 vs 0 sg13_hv_nmos w=1u l=0.45u
XLG5 vs sg5 vs 0 sg13_hv_nmos w=1u l=0.45u
XLR0 vs sr0 vs 0 sg13_hv_nmos w=1u l=0.45u
XLR1 vs sr1 vs 0 sg13_hv_nmos w=1u l=0.45u
XLR2 vs sr2 vs 0 sg13_hv_nmos w=1u l=0.45u
XLR3 vs sr3 vs 0 sg13_hv_nmos w=1u l=0.45u
XLR4 vs sr4 vs 0 sg13_hv_nmos w=1u l=0.45u
XLR5 vs sr5 vs 0 sg13_hv_nmos w=1u l=0.45u
XLFB0 vs sfb0 vs 0 sg13_hv_nmos w=0.3u l=0.45u
XLFB1 vs sfb1 vs 0 sg13_hv_nmos w=0.3u l=0.45u
XLFB2 vs sfb2 vs 0 sg13_hv_nmos w=0.3u l=0.45u
XLFB3 vs sfb3 vs 0 sg13_hv_nmos w=0.3u l=0.45u
XLFB4 vs sfb4 vs 0 sg13_hv_nmos w=0.3u l=0.45u
XLFB5 vs sfb5 vs 0 sg13_hv_nmos w=0.3u l=0.45u
XLGB0 vs sgb0 vs 0 sg13_hv_nmos w=0.3u l=0.45u
XLGB1 vs sgb1 vs 0 sg13_hv_nmos w=0.3u l=0.45u
XLGB2 vs sgb2 vs 0 sg13_hv_nmos w=0.3u l=0.45u
XLGB3 vs sgb3 vs 0 sg13_hv_nmos w=0.3u l=0.45u
XLGB4 vs sgb4 vs 0 sg13_hv_nmos w=0.3u l=0.45u
XLGB5 vs sgb5 vs 0 sg13_hv_nmos w=0.3u l=0.45u
XLRB0 vs srb0 vs 0 sg13_hv_nmos w=0.3u l=0.45u
XLRB1 vs srb1 vs 0 sg13_hv_nmos w=0.3u l=0.45u
XLRB2 vs srb2 vs 0 sg13_hv_nmos w=0.3u l=0.45u
XLRB3 vs srb3 vs 0 sg13_hv_nmos w=0.3u l=0.45u
XLRB4 vs srb4 vs 0 sg13_hv_nmos w=0.3u l=0.45u
XLRB5 vs srb5 vs 0 sg13_hv_nmos w=0.3u l=0.45u
cw1 sw 0 20f
cw2 swb 0 20f
cw3 sw2 0 20f
cw4 swb2 0 20f
XWF0 sf0 0 cparasitic c=20f
XWF1 sf1 0 cparasitic c=20f
XWF2 sf2 0 cparasitic c=20f
XWF3 sf3 0 cparasitic c=20f
XWF4 sf4 0 cparasitic c=20f
XWF5 sf5 0 cparasitic c=20f
XWG0 sg0 0 cparasitic c=20f
XWG1 sg1 0 cparasitic c=20f
XWG2 sg2 0 cparasitic c=20f
XWG3 sg3 0 cparasitic c=20f
XWG4 sg4 0 cparasitic c=20f
XWG5 sg5 0 cparasitic c=20f
XWR0 sr0 0 cparasitic c=20f
XWR1 sr1 0 cparasitic c=20f
XWR2 sr2 0 cparasitic c=20f
XWR3 sr3 0 cparasitic c=20f
XWR4 sr4 0 cparasitic c=20f
XWR5 sr5 0 cparasitic c=20f

.save v(p1) v(p1b) v(p2) v(clkd) v(vddq) v(en1) v(en2) v(sw) v(swb) v(sw2)
.save v(ef0) v(ef1) v(ef2) v(ef3) v(ef4) v(ef5) v(sf0) v(sf1) v(sf2) v(sf3) v(sf4) v(sf5)
.save v(eg0) v(eg1) v(eg2) v(eg3) v(eg4) v(eg5) v(sg0) v(sg1) v(sg2) v(sg3) v(sg4) v(sg5)
.save v(er0) v(er1) v(er2) v(er3) v(er4) v(er5) v(sr0) v(sr1) v(sr2) v(sr3) v(sr4) v(sr5)

.control
set num_threads=1

* RESULTS
* Vectors made before the first analysis sit in the constant plot and survive every later one.
let vq_ref = 0
let low_q = 0
let mid_q = 0
let top_q = 0
let mid_d = 0.5 * vdig
let p1_rise = 0
compose start_fall values -2 0 2 5 10 20
compose start_rise values 0 2 5 10 15 20
let place_f = 1e-9 * start_fall
let place_g = 1e-9 * start_fall
let place_r = 1e-9 * start_rise
let lo_f = -1
let hi_f = 1
let lo_g = -1
let hi_g = 1
let found_lo_f = 0
let found_hi_f = 0
let found_lo_g = 0
let found_hi_g = 0
let d_fall = vector(6)
let d_fall2 = vector(6)
let peak_fall = vector(6)
let end_fall = vector(6)
let peak_fall2 = vector(6)
let end_fall2 = vector(6)
let d_rise = vector(6)
let rise_delay = vector(6)
let rise_hold = vector(6)
let clkd_before_p1_ns = 0
let en_to_sw_ns = 0
let ph_to_sw_ns = 0
let full_swing_ns = 0
let phase_fall_ns = 0
let phase_fall_10pct_ns = 0
let swb_rise_90pct_ns = 0
let sw_off = 0
let sw_hold = 0
let delay2_ns = 0
let phase_fall2_ns = 0
let sw2_off = 0
let pass = 0
let finished = 0

* P1 RISE OF THE SECOND PERIOD
* Edges are placed against p1 at 10% of vddq, the level at which the clockgen bench times clkd.
tran 1n 6.1u 0 10n
meas tran vq_now find v(vddq) at=5.9u
let vq_ref = vq_now
let low_q = 0.1 * vq_ref
let mid_q = 0.5 * vq_ref
let top_q = 0.9 * vq_ref
meas tran p1_first when v(p1)=$&low_q rise=1 td=5.9u
let p1_rise = p1_first

* SEARCH FOR THE LATEST FALL
* A fall is correct while sw stays below 10% of vddq. Each pass moves six edges of each driver type
* into the interval between the latest correct and the earliest wrong fall of the passes before,
* and the table printed below is that of the first pass.
while finished = 0
  foreach k 0 1 2 3 4 5
    let t = p1_rise + place_f[$k] - 0.5e-9
    alterparam tf$k = $&t
    let t = p1_rise + place_g[$k] - 0.5e-9
    alterparam tg$k = $&t
    let t = p1_rise + place_r[$k] - 0.5e-9
    alterparam tr$k = $&t
  end
  reset
  if pass = 0
    tran 1n 13.7u 0 10n
  else
    tran 1n 8.6u 0 10n
  end
  meas tran p1_now when v(p1)=$&low_q rise=1 td=5.9u
  meas tran reset_start when v(p1b)=$&low_q rise=1 td=6.5u

  foreach k 0 1 2 3 4 5
    meas tran edge when v(ef$k)=$&mid_d fall=1 td=5.5u
    meas tran peak max v(sf$k) from=$&p1_now to=$&reset_start
    meas tran last find v(sf$k) at=$&reset_start
    let d = edge - p1_now
    if pass = 0
      let d_fall[$k] = 1e9 * d
      let peak_fall[$k] = peak
      let end_fall[$k] = last
    end
    if peak < low_q
      if found_lo_f = 0 | d > lo_f
        let lo_f = d
      end
      let found_lo_f = 1
    else
      if found_hi_f = 0 | d < hi_f
        let hi_f = d
      end
      let found_hi_f = 1
    end

    meas tran edge when v(eg$k)=$&mid_d fall=1 td=5.5u
    meas tran peak max v(sg$k) from=$&p1_now to=$&reset_start
    meas tran last find v(sg$k) at=$&reset_start
    let d = edge - p1_now
    if pass = 0
      let d_fall2[$k] = 1e9 * d
      let peak_fall2[$k] = peak
      let end_fall2[$k] = last
    end
    if peak < low_q
      if found_lo_g = 0 | d > lo_g
        let lo_g = d
      end
      let found_lo_g = 1
    else
      if found_hi_g = 0 | d < hi_g
        let hi_g = d
      end
      let found_hi_g = 1
    end
  end

  if pass = 0
    foreach k 0 1 2 3 4 5
      meas tran edge when v(er$k)=$&mid_d rise=1 td=5.5u
      let rise_delay[$k] = -1
      let rise_hold[$k] = 0
      let d_rise[$k] = 1e9 * (edge - p1_now)
      let full = 0
      meas tran full when v(sr$k)=$&top_q rise=1 td=$&edge
      if full > edge & full < reset_start
        let rise_delay[$k] = 1e9 * (full - edge)
        let hold_end = reset_start - 1e-9
        meas tran held min v(sr$k) from=$&full to=$&hold_end
        let rise_hold[$k] = held
      end
    end
    meas tran clkd_rise when v(clkd)=$&mid_d rise=1 td=5.9u
    let clkd_before_p1_ns = 1e9 * (p1_now - clkd_rise)

* SWDRV PHASE RISE AND FALL
    meas tran ph_sw trig v(p1) val=$&mid_q rise=1 td=5.9u targ v(sw) val=$&mid_q rise=1 td=5.9u
    meas tran ph_sw90 trig v(p1) val=$&mid_q rise=1 td=5.9u targ v(sw) val=$&top_q rise=1 td=5.9u
    meas tran phf_sw trig v(p1) val=$&mid_q fall=1 td=8.4u targ v(sw) val=$&mid_q fall=1 td=8.4u
    meas tran phf_sw10 trig v(p1) val=$&mid_q fall=1 td=8.4u targ v(sw) val=$&low_q fall=1 td=8.4u
    meas tran phf_swb90 trig v(p1) val=$&mid_q fall=1 td=8.4u targ v(swb) val=$&top_q rise=1 td=8.4u

* SWDRV ENABLE INSIDE THE PHASE
    meas tran en_sw trig v(en1) val=$&mid_d rise=1 td=11.9u targ v(sw) val=$&mid_q rise=1 td=11.9u
    meas tran en_sw90 trig v(en1) val=$&mid_d rise=1 td=11.9u targ v(sw) val=$&top_q rise=1 td=11.9u
    meas tran phf2_sw trig v(p1) val=$&mid_q fall=1 td=13.4u targ v(sw) val=$&mid_q fall=1 td=13.4u

* SWDRV HELD STATES
    meas tran sw_off_max max v(sw) from=1.1u to=3.45u
    meas tran sw_hold_min min v(sw) from=13.05u to=13.45u

* SWDRV2 BOTH PHASES
    meas tran p1_sw2 trig v(p1) val=$&mid_q rise=1 td=5.9u targ v(sw2) val=$&mid_q rise=1 td=5.9u
    meas tran p1f_sw2 trig v(p1) val=$&mid_q fall=1 td=8.4u targ v(sw2) val=$&mid_q fall=1 td=8.4u
    meas tran p2_sw2 trig v(p2) val=$&mid_q rise=1 td=8.4u targ v(sw2) val=$&mid_q rise=1 td=8.4u
    meas tran p2f_sw2 trig v(p2) val=$&mid_q fall=1 td=10.9u targ v(sw2) val=$&mid_q fall=1 td=10.9u
    meas tran en_sw2 trig v(en1) val=$&mid_d rise=1 td=11.9u targ v(sw2) val=$&mid_q rise=1 td=11.9u
    meas tran sw2_off_max max v(sw2) from=3.6u to=5.95u

    let en_to_sw_ns = en_sw * 1e9
    let ph_to_sw_ns = ph_sw * 1e9
    let full_swing_ns = max(en_sw90, ph_sw90) * 1e9
    let phase_fall_ns = max(phf_sw, phf2_sw) * 1e9
    let phase_fall_10pct_ns = phf_sw10 * 1e9
    let swb_rise_90pct_ns = phf_swb90 * 1e9
    let sw_off = sw_off_max
    let sw_hold = sw_hold_min
    let delay2_ns = max(en_sw2, max(p1_sw2, p2_sw2)) * 1e9
    let phase_fall2_ns = max(p1f_sw2, p2f_sw2) * 1e9
    let sw2_off = sw2_off_max
  end

  let pass = pass + 1
  if found_hi_f = 0 | found_hi_g = 0
    let finished = 1
  end
  if found_lo_f = 0
    let lo_f = hi_f - 10e-9
  end
  if found_lo_g = 0
    let lo_g = hi_g - 10e-9
  end
  if hi_f - lo_f < 0.05e-9 & hi_g - lo_g < 0.05e-9 & found_lo_f = 1 & found_lo_g = 1
    let finished = 1
  end
  if pass > 5
    let finished = 1
  end
  foreach k 0 1 2 3 4 5
    let place_f[$k] = lo_f + (hi_f - lo_f) * ($k + 1) / 7
    let place_g[$k] = lo_g + (hi_g - lo_g) * ($k + 1) / 7
  end
end
rusage time trantime tranpoints accept rejected traniter

* LATE LINES
echo "late fall, swdrv: en after p1 (ns), sw peak (V), sw before reset (V)"
foreach k 0 1 2 3 4 5
  let a = d_fall[$k]
  let b = peak_fall[$k]
  let z = end_fall[$k]
  echo "  $&a $&b $&z"
end
echo "late fall, swdrv2: en after p1 (ns), sw peak (V), sw before reset (V)"
foreach k 0 1 2 3 4 5
  let a = d_fall2[$k]
  let b = peak_fall2[$k]
  let z = end_fall2[$k]
  echo "  $&a $&b $&z"
end
echo "late rise, swdrv: en after p1 (ns), en to sw at 90% (ns), sw min until reset (V)"
foreach k 0 1 2 3 4 5
  let a = d_rise[$k]
  let b = rise_delay[$k]
  let z = rise_hold[$k]
  echo "  $&a $&b $&z"
end

* A margin of 20 ns means that no fall up to 20 ns after p1 closed the switch.
let late_margin_swdrv_ns = 1e9 * lo_f
let late_margin_swdrv2_ns = 1e9 * lo_g
if found_hi_f = 0
  let late_margin_swdrv_ns = 20
end
if found_hi_g = 0
  let late_margin_swdrv2_ns = 20
end
let late_margin_ns = min(late_margin_swdrv_ns, late_margin_swdrv2_ns)
let late_search_ok = found_lo_f * found_lo_g
let late_rise_ok = 1
let late_rise_delay_ns = vecmax(rise_delay)
foreach k 0 1 2 3 4 5
  if rise_delay[$k] < 0 | rise_hold[$k] < top_q
    let late_rise_ok = 0
  end
end
let line_budget_ns = clkd_before_p1_ns + late_margin_ns
let delay_ns = max(en_to_sw_ns, ph_to_sw_ns)

* FIGURES
print en_to_sw_ns ph_to_sw_ns phase_fall_10pct_ns swb_rise_90pct_ns sw_off sw_hold vq_ref
print delay2_ns phase_fall2_ns sw2_off
echo "delay_ns = $&delay_ns"
echo "phase_fall_ns = $&phase_fall_ns"
echo "full_swing_ns = $&full_swing_ns"
echo "late_margin_ns = $&late_margin_ns"
echo "late_margin_swdrv_ns = $&late_margin_swdrv_ns"
echo "late_margin_swdrv2_ns = $&late_margin_swdrv2_ns"
echo "late_search_ok = $&late_search_ok"
echo "late_rise_ok = $&late_rise_ok"
echo "late_rise_delay_ns = $&late_rise_delay_ns"
echo "clkd_before_p1_ns = $&clkd_before_p1_ns"
echo "line_budget_ns = $&line_budget_ns"
.endc
.end
