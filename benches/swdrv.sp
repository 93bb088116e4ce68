ratrim swdrv and swdrv2: enable and phase to switch gate

* CORNER
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vsup=3.3 vlog=1.2
.temp 27

.options method=gear reltol=1e-4
.include ../cells/swdrv.spice
.include ../cells/swdrv2.spice

* DEVICES UNDER TEST
XD1 en1 p1 p1b sw swb vddq 0 swdrv
XD2 en1 en2 p1 p2 p1b p2b sw2 swb2 vddq 0 swdrv2

* SWITCH LOADS
XL1 vs sw vs 0 sg13_hv_nmos w=8u l=0.45u ng=4
XL2 vs swb vs 0 sg13_hv_nmos w=8u l=0.45u ng=4
XL3 vs sw2 vs 0 sg13_hv_nmos w=8u l=0.45u ng=4
XL4 vs swb2 vs 0 sg13_hv_nmos w=8u l=0.45u ng=4
cw1 sw 0 20f
cw2 swb 0 20f
cw3 sw2 0 20f
cw4 swb2 0 20f

* SUPPLIES
vdda vdda 0 {vsup}
rq vdda vddq 100k
cq vddq 0 20p
vs vs 0 1.4

* PHASES
* p1 high 0.3-2.5u, 5.3-7.5u, 10.3-12.5u; p2 high 2.8-5.0u, 7.8-10.0u
vp1 p1 0 pwl(0 0 0.3u 0 0.303u {vsup} 2.5u {vsup} 2.503u 0 5.3u 0 5.303u {vsup} 7.5u {vsup} 7.503u 0
+ 10.3u 0 10.303u {vsup} 12.5u {vsup} 12.503u 0)
vp1b p1b 0 pwl(0 {vsup} 0.3u {vsup} 0.303u 0 2.5u 0 2.503u {vsup} 5.3u {vsup} 5.303u 0 7.5u 0 7.503u {vsup}
+ 10.3u {vsup} 10.303u 0 12.5u 0 12.503u {vsup})
vp2 p2 0 pwl(0 0 2.8u 0 2.803u {vsup} 5.0u {vsup} 5.003u 0 7.8u 0 7.803u {vsup} 10.0u {vsup} 10.003u 0)
vp2b p2b 0 pwl(0 {vsup} 2.8u {vsup} 2.803u 0 5.0u 0 5.003u {vsup} 7.8u {vsup} 7.803u 0 10.0u 0 10.003u {vsup})

* ENABLES THROUGH THE LOGIC DRIVE
* en1 set in a gap (2.6u), cleared in a gap (7.6u), set inside p1 (11.0u), cleared inside p1 (12.0u)
ven1 en1s 0 pwl(0 0 2.6u 0 2.601u {vlog} 7.6u {vlog} 7.601u 0 11.0u 0 11.001u {vlog} 12.0u {vlog} 12.001u 0)
ren1 en1s en1 2k
ven2 en2s 0 pwl(0 0 7.6u 0 7.601u {vlog} 12.6u {vlog} 12.601u 0)
ren2 en2s en2 2k

.control
set num_threads=1
tran 1n 13u 0 10n
rusage time trantime tranpoints accept rejected traniter

meas tran vq_ref find v(vddq) at=10.9u
meas tran vd_ref find v(en1) at=11.5u
let mid_q = 0.5 * vq_ref
let top_q = 0.9 * vq_ref
let low_q = 0.1 * vq_ref
let mid_d = 0.5 * vd_ref

* SWDRV PHASE RISE AND FALL
meas tran ph_sw trig v(p1) val=$&mid_q rise=1 td=5.2u targ v(sw) val=$&mid_q rise=1 td=5.2u
meas tran ph_sw90 trig v(p1) val=$&mid_q rise=1 td=5.2u targ v(sw) val=$&top_q rise=1 td=5.2u
meas tran phf_sw trig v(p1) val=$&mid_q fall=1 td=7.4u targ v(sw) val=$&mid_q fall=1 td=7.4u
meas tran phf_sw10 trig v(p1) val=$&mid_q fall=1 td=7.4u targ v(sw) val=$&low_q fall=1 td=7.4u
meas tran phf_swb90 trig v(p1) val=$&mid_q fall=1 td=7.4u targ v(swb) val=$&top_q rise=1 td=7.4u

* SWDRV ENABLE INSIDE THE PHASE
meas tran en_sw trig v(en1) val=$&mid_d rise=1 td=10.9u targ v(sw) val=$&mid_q rise=1 td=10.9u
meas tran en_sw90 trig v(en1) val=$&mid_d rise=1 td=10.9u targ v(sw) val=$&top_q rise=1 td=10.9u
meas tran phf2_sw trig v(p1) val=$&mid_q fall=1 td=12.4u targ v(sw) val=$&mid_q fall=1 td=12.4u

* SWDRV HELD STATES
meas tran sw_off_max max v(sw) from=0.4u to=2.45u
meas tran sw_hold_min min v(sw) from=12.05u to=12.45u

* SWDRV2 BOTH PHASES
meas tran p1_sw2 trig v(p1) val=$&mid_q rise=1 td=5.2u targ v(sw2) val=$&mid_q rise=1 td=5.2u
meas tran p1f_sw2 trig v(p1) val=$&mid_q fall=1 td=7.4u targ v(sw2) val=$&mid_q fall=1 td=7.4u
meas tran p2_sw2 trig v(p2) val=$&mid_q rise=1 td=7.7u targ v(sw2) val=$&mid_q rise=1 td=7.7u
meas tran p2f_sw2 trig v(p2) val=$&mid_q fall=1 td=9.9u targ v(sw2) val=$&mid_q fall=1 td=9.9u
meas tran en_sw2 trig v(en1) val=$&mid_d rise=1 td=10.9u targ v(sw2) val=$&mid_q rise=1 td=10.9u
meas tran sw2_off_max max v(sw2) from=2.85u to=4.95u

let en_to_sw_ns = en_sw * 1e9
let ph_to_sw_ns = ph_sw * 1e9
let delay_ns = en_to_sw_ns
if ph_to_sw_ns > delay_ns
  let delay_ns = ph_to_sw_ns
end
let full_swing_ns = en_sw90 * 1e9
if ph_sw90 * 1e9 > full_swing_ns
  let full_swing_ns = ph_sw90 * 1e9
end
let phase_fall_ns = phf_sw * 1e9
if phf2_sw * 1e9 > phase_fall_ns
  let phase_fall_ns = phf2_sw * 1e9
end
let phase_fall_10pct_ns = phf_sw10 * 1e9
let swb_rise_90pct_ns = phf_swb90 * 1e9

let delay2_ns = en_sw2 * 1e9
foreach edge p1_sw2 p2_sw2
  if $edge * 1e9 > delay2_ns
    let delay2_ns = $edge * 1e9
  end
end
let phase_fall2_ns = p1f_sw2 * 1e9
if p2f_sw2 * 1e9 > phase_fall2_ns
  let phase_fall2_ns = p2f_sw2 * 1e9
end
print en_to_sw_ns ph_to_sw_ns full_swing_ns phase_fall_ns phase_fall_10pct_ns swb_rise_90pct_ns sw_off_max sw_hold_min vq_ref
print delay2_ns phase_fall2_ns sw2_off_max
echo "SWDRV delay_ns=$&delay_ns phase_fall_ns=$&phase_fall_ns full_swing_ns=$&full_swing_ns"
echo "SWDRV2 delay_ns=$&delay2_ns phase_fall_ns=$&phase_fall2_ns"
.endc
.end
