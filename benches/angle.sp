* ratrim angle: trim at the corner, then one conversion at theta_deg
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
.param theta_deg=1.5 amp=1.2u ofs1=0.6u ofs2=-0.6u ripple_amp=0
.include macro.inc
Vsquare square 0 0
Btheta theta 0 V = theta_deg
.model ratrim_bench d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/ratrim_bench.vvp"]

* SAVED VECTORS
.save v(done_o) v(finished_o) v(field_o) v(theta) i(vdda) i(vddd)
.save v(angle6_o) v(angle5_o) v(angle4_o) v(angle3_o) v(angle2_o) v(angle1_o) v(angle0_o)
.save v(trim1_8_o) v(trim1_7_o) v(trim1_6_o) v(trim1_5_o) v(trim1_4_o) v(trim1_3_o) v(trim1_2_o) v(trim1_1_o) v(trim1_0_o)
.save v(trim2_8_o) v(trim2_7_o) v(trim2_6_o) v(trim2_5_o) v(trim2_4_o) v(trim2_3_o) v(trim2_2_o) v(trim2_1_o) v(trim2_0_o)
.options method=gear reltol=1e-4
* Steps of at most 50 ns: a longer step across a comparator decision stopped a run at the slow corner.
.tran 100n 660u 0 50n uic
.control
set num_threads=1
* ngspice would drop trtol to 1 for the XSPICE devices; the default of 7 is kept.
set xtrtol=7
run

* ANGLE CODE AT THE END OF THE CONVERSION
meas tran t_done when v(done_o)=0.6 rise=2
meas tran finished find v(finished_o) at=659u
let code = 0
let weight = 64
foreach bit 6 5 4 3 2 1 0
  meas tran bit_v find v(angle{$bit}_o) at=659u
  let code = code + weight*(bit_v gt 0.6)
  let weight = weight/2
end
meas tran theta_v find v(theta) at=1u
let ideal = floor(theta_v/2.8125)
let error = code - ideal
let error = error - 128*floor((error + 64)/128)
let code_error_lsb = abs(error)
print code ideal
print code_error_lsb

* FUSED TRIM CODES: SIGN, THEN THE MAGNITUDE AS A NUMBER FROM 0 TO 255
foreach channel 1 2
  meas tran bit_v find v(trim{$channel}_8_o) at=659u
  let trim{$channel}_sign = bit_v gt 0.6
  let magnitude = 0
  let weight = 128
  foreach bit 7 6 5 4 3 2 1 0
    meas tran bit_v find v(trim{$channel}_{$bit}_o) at=659u
    let magnitude = magnitude + weight*(bit_v gt 0.6)
    let weight = weight/2
  end
  let trim{$channel}_magnitude = magnitude
end
print trim1_sign trim1_magnitude trim2_sign trim2_magnitude

* ACTIVE CURRENT DURING THE CONVERSION
meas tran t_field when v(field_o)=0.6 rise=1
let t_start = t_field + 10u
meas tran idda avg i(vdda) from=t_start to=t_done
meas tran iddd avg i(vddd) from=t_start to=t_done
let active_current_ua = -(idda + iddd)*1e6
print active_current_ua

* COST OF THE RUN
let time_points = length(time)
print time_points
rusage
.endc
.end
