* ratrim angle: one trim at the corner, then a conversion at each of theta_1 to theta_N in turn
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
.param amp=1.2u ofs1=0.6u ofs2=-0.6u ripple_amp=0
.param conversions=1 theta_1=1.5 theta_2=0 theta_3=0 theta_4=0 theta_5=0 theta_6=0 theta_7=0
+ theta_8=0 theta_9=0
.csparam conversions={conversions}
.csparam theta_1={theta_1}
.csparam theta_2={theta_2}
.csparam theta_3={theta_3}
.csparam theta_4={theta_4}
.csparam theta_5={theta_5}
.csparam theta_6={theta_6}
.csparam theta_7={theta_7}
.csparam theta_8={theta_8}
.csparam theta_9={theta_9}
.include macro.inc
Vsquare square 0 0
.model ratrim_bench d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/ratrim_bench.vvp"]

* SENSOR ANGLE
* The tester names the position of each conversion, and the angle turns to it through 1 us, well
* inside the two cycles that it settles before the start.
Bposition position 0 V = (8*v(position3_o) + 4*v(position2_o) + 2*v(position1_o) + v(position0_o))/vdig
Btheta_set theta_set 0 V = theta_1*u(0.5 - abs(v(position) - 1)) + theta_2*u(0.5 - abs(v(position) - 2))
+ + theta_3*u(0.5 - abs(v(position) - 3)) + theta_4*u(0.5 - abs(v(position) - 4))
+ + theta_5*u(0.5 - abs(v(position) - 5)) + theta_6*u(0.5 - abs(v(position) - 6))
+ + theta_7*u(0.5 - abs(v(position) - 7)) + theta_8*u(0.5 - abs(v(position) - 8))
+ + theta_9*u(0.5 - abs(v(position) - 9))
Rtheta theta_set theta 1k
Ctheta theta 0 1n

* SAVED VECTORS
.save v(done_o) v(finished_o) v(theta) i(vdda) i(vddd)
.save v(angle6_o) v(angle5_o) v(angle4_o) v(angle3_o) v(angle2_o) v(angle1_o) v(angle0_o)
.save v(trim1_8_o) v(trim1_7_o) v(trim1_6_o) v(trim1_5_o) v(trim1_4_o) v(trim1_3_o) v(trim1_2_o) v(trim1_1_o) v(trim1_0_o)
.save v(trim2_8_o) v(trim2_7_o) v(trim2_6_o) v(trim2_5_o) v(trim2_4_o) v(trim2_3_o) v(trim2_2_o) v(trim2_1_o) v(trim2_0_o)
* The default sparse solver: KLU ran a tenth faster at tt, as fast at slow and 2.3 times slower at
* fast, where its solutions jitter by tens of uV and every step takes more iterations.
.options method=gear reltol=1e-4
* Steps of at most 50 ns: a longer step across a comparator decision stopped a run at the slow corner.
* The trim is done at 362.5 us and each conversion takes 320 us.
.tran 100n {(370 + 320*conversions)*1e-6} 0 50n uic
.control
set num_threads=1
* ngspice would drop trtol to 1 for the XSPICE devices; the default of 7 is kept.
set xtrtol=7
run

* SEQUENCE
* done rises after the trim and after each conversion, and falls at each start. The tester raises
* finished after the last conversion. scripts/angle_measure.py takes the figures from the lines
* below and refuses a run that did not finish.
let t_stop = (370 + 320*conversions)*1e-6
let stop_us = t_stop*1e6
print stop_us
let t_last = t_stop - 1u
meas tran finished find v(finished_o) at=t_last
echo "angle sequence: conversions $&conversions finished $&finished"

* FUSED TRIM CODES: SIGN, THEN THE MAGNITUDE AS A NUMBER FROM 0 TO 255
* The tester returns them on the fuse lines before the first conversion starts.
meas tran code_at when v(done_o)=0.6 fall=1
foreach channel 1 2
  meas tran bit_v find v(trim{$channel}_8_o) at=code_at
  let trim{$channel}_sign = bit_v gt 0.6
  let magnitude = 0
  let weight = 128
  foreach bit 7 6 5 4 3 2 1 0
    meas tran bit_v find v(trim{$channel}_{$bit}_o) at=code_at
    let magnitude = magnitude + weight*(bit_v gt 0.6)
    let weight = weight/2
  end
  let trim{$channel}_magnitude = magnitude
end
print trim1_sign trim1_magnitude trim2_sign trim2_magnitude

* EACH CONVERSION: ANGLE AT ITS START, CODE AT ITS END, AVERAGE SUPPLY CURRENT BETWEEN
foreach number 1 2 3 4 5 6 7 8 9
  if $number le conversions
    let done_rise = $number + 1
    meas tran t_start when v(done_o)=0.6 fall=$number
    meas tran t_done when v(done_o)=0.6 rise=$&done_rise
    meas tran theta_v find v(theta) at=t_start
    let code_at = t_done + 1u
    let code = 0
    let weight = 64
    foreach bit 6 5 4 3 2 1 0
      meas tran bit_v find v(angle{$bit}_o) at=code_at
      let code = code + weight*(bit_v gt 0.6)
      let weight = weight/2
    end
    meas tran idda avg i(vdda) from=t_start to=t_done
    meas tran iddd avg i(vddd) from=t_start to=t_done
    let current_ua = -(idda + iddd)*1e6
    let theta_set = theta_{$number}
    let start_us = t_start*1e6
    let done_us = t_done*1e6
    echo "angle conversion $number: start_us $&start_us done_us $&done_us theta_set $&theta_set theta $&theta_v code $&code current_ua $&current_ua"
  end
end

* COST OF THE RUN
let time_points = length(time)
print time_points
rusage
.endc
.end
