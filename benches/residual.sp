* ratrim residual: trim from discharged gates, a full-scale conversion, a zero-field conversion, S1 and S2 read on atb
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../cells/copier.spice
.include ../cells/staircase.spice
.include ../cells/accumulator.spice
.include ../cells/sensif.spice
.include ../cells/comparator.spice
.include ../cells/clockgen.spice
.include ../cells/swdrv.spice
.include ../cells/swdrv2.spice
.include ../cells/bias.spice
.include ../cells/ratrim.spice
.param vdd=3.3 vdig=1.2
.param theta_deg=0 conversions=0 amp=1.2u ofs1=0.6u ofs2=-0.6u ripple_amp=0
.include macro.inc
Vtheta theta 0 {theta_deg}
Vsquare square 0 0
.model ratrim_bench d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/ratrim_bench_zero_field.vvp"]

* SAVED VECTORS
.save v(finished_o) i(vatb) v(isens1) v(isens2)
* The default sparse solver: KLU ran a tenth faster at tt, as fast at slow and 2.3 times slower at
* fast, where its solutions jitter by tens of uV and every step takes more iterations.
.options method=gear reltol=1e-4
* Steps of at most 50 ns: a longer step across a comparator decision stopped a run at the slow corner.
.tran 100n 1050u 0 50n uic
.control
set num_threads=1
* ngspice would drop trtol to 1 for the XSPICE devices; the default of 7 is kept.
set xtrtol=7
run

* READS ON ATB IN THE THIRD P1 OF EACH TEST-BUS SETTING
meas tran t_end when v(finished_o)=0.6 rise=1
let t1_from = t_end - 26.5u
let t1_to = t_end - 25.5u
let t2_from = t_end - 6.5u
let t2_to = t_end - 5.5u
meas tran i_s1 avg i(vatb) from=t1_from to=t1_to
meas tran i_s2 avg i(vatb) from=t2_from to=t2_to
meas tran pin1_v avg v(isens1) from=t1_from to=t1_to
meas tran pin2_v avg v(isens2) from=t1_from to=t1_to
let offset1_na = abs(i_s1)*1e9
let offset2_na = abs(i_s2)*1e9
let offset_max_na = offset1_na
if offset2_na gt offset_max_na
  let offset_max_na = offset2_na
end
print offset1_na offset2_na
print offset_max_na
print pin1_v pin2_v

* COST OF THE RUN
let time_points = length(time)
print time_points
rusage
.endc
.end
