comparator decision: cmp at the clkd edge after a small read that follows a large opposite one
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.param vdd=3.3 vdig=1.2
.param ilarge=0.7u iin=0
.csparam vdig={vdig}
.include ../cells/bias.spice
.include ../cells/copier.spice
.include ../cells/comparator.spice
.include ../cells/clockgen.spice
.include ../cells/swdrv.spice
.options method=gear reltol=1e-4

* SUPPLIES AND REFERENCE
* The run starts from discharged nodes with ramped supplies, since the clock generator, the read
* driver and the latch give the operating point no unique solution. clk is held low for 10 us while
* the bias settles.
Vdda vdda 0 pwl(0 0 3u {vdd})
Vdig vddd 0 pwl(0 0 3u {vdig})
Iref vdda iref 1u
XBIAS iref vbp vbpc vbnc iref_st vddq vdda 0 bias
Vst iref_st 0 1

* CLOCK, PHASES AND READ DRIVER
* The large read ends as clk rises at 15 us, the small one at 20 us.
Vclk clks 0 pwl(0 0 10u 0 10.002u {vdig} 12.5u {vdig} 12.502u 0 15u 0 15.002u {vdig} 17.5u {vdig}
+ 17.502u 0 20u 0 20.002u {vdig})
Rclk clks clk 2k
XCG clk p1 p1b p2 p2b clkd clkhb vdda vddq vddd 0 clockgen
XWP1 p1 0 cparasitic c=300f
XWP2 p2 0 cparasitic c=300f
XWCLKHB clkhb 0 cparasitic c=10f
Cclkd clkd 0 50f
Ven_rd en_rd_src 0 pwl(0 0 3u {vdig})
Ren_rd en_rd_src en_rd 2k
XD_rd en_rd p2 p2b rd rdb vddq 0 swdrv

* DEVICE UNDER TEST
Xdut x x y rdb rd clkhb cmp vbp vbpc vdda vddq vddd 0 comparator
Ccmp cmp 0 10f

* COPIER A ON THE READ PATH
* A's gate follows a diode-connected twin, so it delivers exactly the test current.
XA a gr gr p1 p1b vbp vbpc vbnc vdda 0 copier
XCIOA a 0 cap_cmim w=13u l=13u
XR gr gr gr 0 0 vbp vbpc vbnc vdda 0 copier
XMAX a rd sbus 0 sg13_hv_nmos w=1u l=0.45u
XMRD sbus rd x 0 sg13_hv_nmos w=1u l=0.45u
XMSP sbus p1 x 0 sg13_hv_nmos w=1u l=0.45u
XWSB sbus 0 cparasitic c=80f
XWX x 0 cparasitic c=20f
Iin gr 0 pwl(0 {ilarge} 15.05u {ilarge} 15.06u {iin})

.control
set num_threads=1
* After a run vddd names the supply node, so the rail is kept as a scalar.
let rail = vdig + 0
let vth = rail/2
let band = vector(2)
let flip = vector(2)
let lead_min = 1

* FLIP POINT OF THE SMALL READ, AFTER -0.7 AND +0.7 UA
* A run counts as decided when cmp stays within 10% of one rail over the last 1 ns before clkd,
* which covers the setup time of the FSM flop. 13 halvings of 16 nA leave a bracket of 0.002 nA,
* and a bracket whose ends are not both decided is widened by doubling.
let k = 0
while k < 2
  if k = 0
    alterparam ilarge = -0.7u
  else
    alterparam ilarge = 0.7u
  end
  let lo = -8n
  let hi = 8n
  let lo_decided = 0
  let hi_decided = 0
  let n = 0
  let odd = 0
  let widen = 0
  while n lt 30
    if n lt 13
      let probe = (lo + hi)/2
    else
      if odd
        let probe = hi
      else
        let probe = lo
      end
    end
    alterparam iin = $&probe
    reset
    tran 5n 20.3u 0 10n uic
    meas tran t_clkd when v(clkd)=$&vth rise=1 td=19.5u
    meas tran vcmp find v(cmp) at=t_clkd
    let t_window = t_clkd - 1n
    meas tran cmp_max max v(cmp) from=$&t_window to=$&t_clkd
    meas tran cmp_min min v(cmp) from=$&t_window to=$&t_clkd
    let decided = (cmp_min gt 0.9*rail) + (cmp_max lt 0.1*rail)
    let t_settled = 19.5u
    let rail_level = 0.1*rail + 0.8*rail*(vcmp gt vth)
    meas tran t_settled when v(cmp)=$&rail_level cross=last from=19.5u to=$&t_clkd
    if decided
      let lead = t_clkd - t_settled
      if lead lt lead_min
        let lead_min = lead
      end
    end
    if n lt 13
      if vcmp gt vth
        let hi = probe
        let hi_decided = decided
      else
        let lo = probe
        let lo_decided = decided
      end
    else
      if odd
        let hi_decided = decided*(vcmp gt vth)
      else
        let lo_decided = decided*(vcmp lt vth)
      end
    end
    let n = n + 1
    let odd = 1 - odd

    * widen the bracket once both ends are known and one is not decided
    if n ge 13
      if odd
        if lo_decided*hi_decided
          let n = 30
        else
          let width = 2*(hi - lo)
          let lo = (lo + hi)/2 - width/2
          let hi = lo + width
          let widen = widen + 1
          if widen gt 8
            let n = 30
          end
        end
      end
    end
  end
  let flip[k] = (lo + hi)/2
  let band[k] = hi - lo
  if lo_decided*hi_decided = 0
    let band[k] = 1
  end
  let k = k + 1
end

* FIGURES
let undecided_band_na = 1e9*vecmax(band)
let decision_lead_ns = 1e9*lead_min
let decision_offset_na = 1e9*(flip[0] + flip[1])/2
echo "undecided_band_na = $&undecided_band_na"
echo "decision_lead_ns = $&decision_lead_ns"
echo "decision_offset_na = $&decision_offset_na"
rusage
.endc
.end
