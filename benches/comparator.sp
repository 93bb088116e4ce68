comparator: offset, small-input decision after a large opposite one, supply current
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.param vdd=3.3 vdig=1.2
.param iin=0 ilarge=0.7u
.csparam vdig={vdig}
.include ../cells/bias.spice
.include ../cells/copier.spice
.include ../cells/comparator.spice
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
Xdut x x y pre preb p2 p2b cmp vbp vbpc vddac vddq vddd 0 comparator
Ccmp cmp 0 10f

* COPIER A ON THE READ PATH
XA a gr gr p1 p1b vbp vbpc vbnc vdda 0 copier
XMAX a preb sbus 0 sg13_hv_nmos w=1u l=0.45u
XMRD sbus preb x 0 sg13_hv_nmos w=1u l=0.45u

XMSP sbus p1 x 0 sg13_hv_nmos w=1u l=0.45u $ idle bus held at the trip point in p1, as the macro's sbpark switch does

* GATE TWIN OF COPIER A
* The held gate follows a diode-connected twin, so copier A delivers exactly the test current and no hold error of its own.
XR gr gr gr 0 0 vbp vbpc vbnc vdda 0 copier

* PHASES
Vp1 p1s 0 pulse(0 {vdd} 0.3u 10n 10n 2.19u 5u)
Vp1b p1bs 0 pulse({vdd} 0 0.3u 10n 10n 2.19u 5u)
Vp2 p2s 0 pulse(0 {vdd} 2.8u 10n 10n 2.19u 5u)
Vp2b p2bs 0 pulse({vdd} 0 2.8u 10n 10n 2.19u 5u)
Vpre pres 0 pulse({vdd} 0 2.8u 10n 10n 2.19u 5u)
Vpreb prebs 0 pulse(0 {vdd} 2.8u 10n 10n 2.19u 5u)
Rp1 p1s p1 1k
Rp1b p1bs p1b 1k
Rp2 p2s p2 1k
Rp2b p2bs p2b 1k
Rpre pres pre 1k
Rpreb prebs preb 1k

* TEST CURRENT
* ilarge into x in the first read, iin in the second; current pulled from the twin comes out of copier A.
Iin gr 0 pwl(0 {ilarge} 5.05u {ilarge} 5.06u {iin})

.control
set num_threads=1
let vth = vdig/2
let flip = vector(2)
let ok = vector(2)
let margin = vector(2)
let supply = vector(2)

* OFFSET
let k = 0
while k < 2
  if k = 0
    alterparam ilarge = 0.7u
  else
    alterparam ilarge = -0.7u
  end
  let lo = -10n
  let hi = 10n
  let n = 0
  while n < 9
    let mid = (lo + hi)/2
    alterparam iin = $&mid
    reset
    tran 5n 10.2u 0 10n
    meas tran vcmp find v(cmp) at=10.1u
    if vcmp > vth
      let hi = mid
    else
      let lo = mid
    end
    let n = n + 1
  end
  let flip[k] = (lo + hi)/2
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
  meas tran tlast when v(cmp)=vth cross=last from=7.8u to=10u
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
  let margin[k] = 10u - tlast
  let supply[k] = iavg + idig
  let k = k + 1
end

* FIGURES
let offset_na = 1e9*(flip[0] + flip[1])/2
let hysteresis_na = 1e9*(flip[1] - flip[0])
let resolved = ok[0]*ok[1]
let margin_ns = 1e9*vecmin(margin)
let current_ua = 1e6*vecmax(supply)
echo "offset_na = $&offset_na"
echo "hysteresis_na = $&hysteresis_na"
echo "resolved = $&resolved"
echo "margin_ns = $&margin_ns"
echo "current_ua = $&current_ua"
.endc
.end
