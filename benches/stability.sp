* ratrim stability: sampling loops of the copiers, broken in AC at the memory gate
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../cells/copier.spice
.include ../cells/bias.spice
.include ../cells/comparator.spice
.param vdd=3.3 vdig=1.2

* SUPPLY AND BIAS
Vdda vdda 0 {vdd}
Vddd vddd 0 {vdig}
Iref vdda iref 1u
XBIAS iref vbp vbpc vbnc iref_st vddq vdda 0 bias

* UNIT COPIERS
* The loop is broken between the storage node g and the memory gate gm: gm is driven, g returns.
* A and B carry an I/O capacitor, S and G none.
XU io_u g_u gm_u vddq 0 vbp vbpc vbnc vdda 0 copier
XCU io_u 0 cap_cmim w=13u l=13u
LU g_u gm_u 1e9
CU gm_u inj_u 1
VU inj_u 0 dc 0 ac 1
XS io_s g_s gm_s vddq 0 vbp vbpc vbnc vdda 0 copier
LS g_s gm_s 1e9
CS gm_s inj_s 1
VS inj_s 0 dc 0 ac 1

* RATIO PAIR
* C2 and C3 sample together off a held C1, both loops broken and driven from one source.
XC1 io_r g_1 g_1 0 vddq vbp vbpc vbnc vdda 0 copier wmem=0.5u lmem=7.5u fmem=1 wsrc=8u fsrc=8
XC2 io_r g_2 gm_2 vddq 0 vbp vbpc vbnc vdda 0 copier wmem=1.95u lmem=22.5u fmem=13 wsrc=20.8u lsrc=8u fsrc=13
XC3 io_r g_3 gm_3 vddq 0 vbp vbpc vbnc vdda 0 copier wmem=1.8u lmem=22.5u fmem=12 wsrc=19.2u lsrc=8u fsrc=12
XCR io_r 0 cap_cmim w=13u l=13u $ the three I/O capacitors of the staircase
XCR2 io_r 0 cap_cmim w=13u l=13u
XCR3 io_r 0 cap_cmim w=13u l=13u
L2 g_2 gm_2 1e9
C2 gm_2 inj_r 1
L3 g_3 gm_3 1e9
C3 gm_3 inj_r 1
VR inj_r 0 dc 0 ac 1
Vg1 g_1 0 1.5

* COMPARATOR PRECHARGE LOOP
* Broken between x and the input gates xg. x carries the idle bus that is parked on it in p1.
XCMP x_c xg_c y_c vddq 0 vddq cmp_c vbp vbpc vdda vddq vddd 0 comparator
XWX x_c 0 cparasitic c=100f
LC x_c xg_c 1e9
CC xg_c inj_c 1
VC inj_c 0 dc 0 ac 1

.control
set num_threads=1
ac dec 40 1k 10G

let t_unit = -v(g_u)/v(gm_u)
let db_unit = db(t_unit)
let ph_unit = 180/pi*cph(t_unit)
meas ac fu_unit when db_unit=0
meas ac phase_unit find ph_unit at=fu_unit
let t_bare = -v(g_s)/v(gm_s)
let db_bare = db(t_bare)
let ph_bare = 180/pi*cph(t_bare)
meas ac fu_bare when db_bare=0
meas ac phase_bare find ph_bare at=fu_bare
let t_ratio = -v(g_3)/v(gm_3)
let db_ratio = db(t_ratio)
let ph_ratio = 180/pi*cph(t_ratio)
meas ac fu_ratio when db_ratio=0
meas ac phase_ratio find ph_ratio at=fu_ratio

let t_cmp = -v(x_c)/v(xg_c)
let db_cmp = db(t_cmp)
let ph_cmp = 180/pi*cph(t_cmp)
meas ac fu_cmp when db_cmp=0
meas ac phase_cmp find ph_cmp at=fu_cmp

let pm_unit = 180 + phase_unit
let pm_bare = 180 + phase_bare
let pm_cmp = 180 + phase_cmp
let pm_ratio = 180 + phase_ratio
let phase_margin_deg = pm_unit
if pm_bare lt phase_margin_deg
  let phase_margin_deg = pm_bare
end
if pm_ratio lt phase_margin_deg
  let phase_margin_deg = pm_ratio
end
if pm_cmp lt phase_margin_deg
  let phase_margin_deg = pm_cmp
end
print pm_unit pm_bare pm_ratio pm_cmp
print phase_margin_deg

* COST OF THE RUN
rusage
.endc
.end
