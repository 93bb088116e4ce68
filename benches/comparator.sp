comparator: offset, small-input decision after a large opposite one, read of a parked S, supply current
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.param vdd=3.3 vdig=1.2
.param iin=0 ilarge=0.7u isample=60n ipark=1.8u
.csparam vdig={vdig}
.include ../cells/bias.spice
.include ../cells/copier.spice
.include ../cells/comparator.spice
.include ../cells/sensif.spice
.options method=gear reltol=1e-4

* SUPPLIES
Vdda vdda 0 {vdd}
Vca vdda vddac 0
Vdig vdig 0 {vdig}
Vcd vdig vddd 0

* BIAS
Iref vdda iref 1u
XBIAS iref vbp vbpc vbnc iref_st vddq vdda 0 bias
Vst iref_st 0 1

* DEVICE UNDER TEST
Xdut x x y pre preb strobe cmp vbp vbpc vddac vddq vddd 0 comparator
Ccmp cmp 0 10f

* COPIER A ON THE READ PATH
XA a gr gr p1 p1b vbp vbpc vbnc vdda 0 copier
XCIOA a 0 cap_cmim w=13u l=13u
XMAX a preb sbus 0 sg13_hv_nmos w=1u l=0.45u
XMRD sbus preb x 0 sg13_hv_nmos w=1u l=0.45u

XMSP sbus p1 x 0 sg13_hv_nmos w=1u l=0.45u $ idle bus held at the trip point in p1, as the macro's sbpark switch does

* GATE TWIN OF COPIER A
* The held gate follows a diode-connected twin, so copier A delivers exactly the test current and no hold error of its own.
XR gr gr gr 0 0 vbp vbpc vbnc vdda 0 copier

* PHASES
Vp1 p1s 0 pulse(0 {vdd} 0.3u 10n 10n 2.19u 5u)
Vp1b p1bs 0 pulse({vdd} 0 0.3u 10n 10n 2.19u 5u)
* The latch strobe is high with p2 and stays high for the first 0.2 us, so every latch starts in
* reset and the operating point is unique.
Vstrobe strobes 0 pwl(0 {vdd} 0.2u {vdd} 0.21u 0 2.8u 0 2.81u {vdd} 5u {vdd} 5.01u 0 7.8u 0 7.81u {vdd}
+ 10u {vdd} 10.01u 0)
Rstrobe strobes strobe 1k
Vpre pres 0 pulse({vdd} 0 2.8u 10n 10n 2.19u 5u)
Vpreb prebs 0 pulse(0 {vdd} 2.8u 10n 10n 2.19u 5u)
Rp1 p1s p1 1k
Rp1b p1bs p1b 1k
Rpre pres pre 1k
Rpreb prebs preb 1k

* TEST CURRENT
* ilarge into x in the first read, iin in the second; current pulled from the twin comes out of copier A.
Iin gr 0 pwl(0 {ilarge} 5.05u {ilarge} 5.06u {iin})

* PARKED S ON A SECOND COMPARATOR
* S samples the pin from time zero, so its loop starts settled, and G samples the idle bus. The sensor
* then steps to ipark, and S waits on the park node at that pin current until the read in the second
* p2. A bias of its own keeps the two reads of one run apart.
Iref2 vdda iref2 1u
XBIAS2 iref2 vbp2 vbpc2 vbnc2 iref_st2 vddq2 vdda 0 bias
Vst2 iref_st2 0 1
Xdut2 x2 x2 y2 pre preb strobe cmp2 vbp2 vbpc2 vdda vddq2 vdig 0 comparator
Ccmp2 cmp2 0 10f
XSI pin sbus2 pinsel pinselb 0 sfbb sel selb ssb ssbb sel selb vbp2 vbpc2 vbnc2 vdda 0 sensif
XMRD2 sbus2 preb x2 0 sg13_hv_nmos w=1u l=0.45u
XMSP2 sbus2 p1 x2 0 sg13_hv_nmos w=1u l=0.45u
XWSB sbus2 0 cparasitic c=80f
XWX x2 0 cparasitic c=20f

* SENSOR MODEL
Vret sen_ret 0 1.1
Isen sen_ret pin_src pwl(0 {isample} 2.6u {isample} 2.61u {ipark})
Rsen pin_src sen_ret 5meg
Csen pin_src sen_ret 2p
Vpin pin_src pin 0

* LINES OF THE SENSOR INTERFACE
Vsel sels 0 pwl(0 {vdd} 2.49u {vdd} 2.5u 0)
Vselb selbs 0 pwl(0 0 2.49u 0 2.5u {vdd})
Vssb ssbs 0 pwl(0 0 7.8u 0 7.81u {vdd} 9.99u {vdd} 10.0u 0)
Vssbb ssbbs 0 pwl(0 {vdd} 7.8u {vdd} 7.81u 0 9.99u 0 10.0u {vdd})
Rpinsel sels pinsel 1k
Rsel sels sel 1k
Rpinselb selbs pinselb 1k
Rselb selbs selb 1k
Rssb ssbs ssb 1k
Rssbb ssbbs ssbb 1k
Rsfbb vdda sfbb 1k

.control
set num_threads=1
let vth = vdig/2
let flip = vector(2)
let ok = vector(2)
let supply = vector(2)
let parked = vector(2)
let park_step = vector(2)

* OFFSET
* The read of A and the read of the parked S are searched in the same runs. S holds what entered
* the pin in its sample, which is isample less the current into the sensor's 5 MOhm.
let k = 0
while k < 2
  if k = 0
    alterparam ilarge = 0.7u
    alterparam ipark = 1.8u
  else
    alterparam ilarge = -0.7u
    alterparam ipark = -1.8u
  end
  let lo = -10n
  let hi = 10n
  let lo_s = 0
  let hi_s = 160n
  let n = 0
  while n < 10
    let mid = (lo + hi)/2
    alterparam iin = $&mid
    let mid_s = (lo_s + hi_s)/2
    alterparam isample = $&mid_s
    reset
    tran 5n 10.2u 0 10n
    meas tran vcmp find v(cmp) at=10.1u
    meas tran vcmp2 find v(cmp2) at=10.1u
    meas tran ipin find i(Vpin) at=2.45u
    meas tran vpark find v(xsi.s) at=7.7u
    meas tran vtrip find v(x2) at=7.7u
    if vcmp > vth
      let hi = mid
    else
      let lo = mid
    end
    if vcmp2 > vth
      let lo_s = mid_s
    else
      let hi_s = mid_s
    end
    let leak = mid_s - ipin
    let n = n + 1
  end
  let flip[k] = (lo + hi)/2
  let parked[k] = leak - (lo_s + hi_s)/2
  let park_step[k] = vpark - vtrip
  let k = k + 1
end

* SMALL INPUT AFTER A LARGE OPPOSITE ONE
let k = 0
while k < 2
  if k = 0
    alterparam ilarge = -0.7u
    alterparam iin = 3.5n
  else
    alterparam ilarge = 0.7u
    alterparam iin = -3.5n
  end
  reset
  tran 5n 10.3u 0 10n
  meas tran vfirst find v(cmp) at=5.1u
  meas tran vcmp find v(cmp) at=10.1u
  meas tran vgap find v(cmp) at=10.28u
  meas tran iavg avg i(Vca) from=5u to=10u
  meas tran idig avg i(Vcd) from=5u to=10u
  let ok[k] = 0
  if k = 0
    if vfirst < vth
      if vcmp > vth
        if vgap > vth
          let ok[k] = 1
        end
      end
    end
  else
    if vfirst > vth
      if vcmp < vth
        if vgap < vth
          let ok[k] = 1
        end
      end
    end
  end
  let supply[k] = iavg + idig
  let k = k + 1
end

* FIGURES
let offset_na = 1e9*(flip[0] + flip[1])/2
let hysteresis_na = 1e9*(flip[1] - flip[0])
let resolved = ok[0]*ok[1]
let current_ua = 1e6*vecmax(supply)
let parked_offset_pos_na = 1e9*parked[0]
let parked_offset_neg_na = 1e9*parked[1]
let parked_offset_na = vecmax(abs(1e9*parked))
let park_step_pos_mv = 1e3*park_step[0]
let park_step_neg_mv = 1e3*park_step[1]
echo "offset_na = $&offset_na"
echo "parked_offset_pos_na = $&parked_offset_pos_na"
echo "parked_offset_neg_na = $&parked_offset_neg_na"
echo "parked_offset_na = $&parked_offset_na"
echo "park_step_pos_mv = $&park_step_pos_mv"
echo "park_step_neg_mv = $&park_step_neg_mv"
echo "hysteresis_na = $&hysteresis_na"
echo "resolved = $&resolved"
echo "current_ua = $&current_ua"

* COST OF THE RUN
rusage
.endc
.end
