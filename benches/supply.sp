* ratrim supply: a clean trim and a trim with 100 mV steps on VDDA during channel 1, each replayed and read on atb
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
.param theta_deg=0 conversions=0 amp=0 ofs1=0.6u ofs2=-0.6u
* Steps of ripple_size upward from vdd, or with ripple_inward set toward the middle of the supply
* range (down from 3.3 and 3.6 V, up from 3.0 V), so that VDDA stays inside it.
.param ripple_size=0.1 ripple_inward=0 edge_lead_ns=18
.param ripple_amp={ternary_fcn(ripple_inward > 0.5 && vdd > 3.15, -ripple_size, ripple_size)}
* A rising edge of the square wave ends edge_lead_ns, from 0 to 1000, before each falling clk edge
* (and, at five square periods a clock period, a falling edge as long before each rising clk edge).
.param square_delay={(1000 - edge_lead_ns)*1e-9}
.include macro.inc
Vtheta theta 0 {theta_deg}
.include square.inc
.csparam square_from={square_from}
.csparam square_to={square_to}
.csparam edge_lead_ns={edge_lead_ns}
.csparam ripple_inward={ripple_inward}
.csparam ripple_amp={ripple_amp}
.model ratrim_bench d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/ratrim_bench_supply.vvp"]

* SAVED VECTORS
.save v(ripple_o) v(finished_o) i(vatb)
* The default sparse solver: KLU ran a tenth faster at tt, as fast at slow and 2.3 times slower at
* fast, where its solutions jitter by tens of uV and every step takes more iterations.
.options method=gear reltol=1e-4
* Steps of at most 50 ns: a longer step across a comparator decision stopped a run at the slow corner.
.tran 100n 1425u 0 50n uic
.control
set num_threads=1
* ngspice would drop trtol to 1 for the XSPICE devices; the default of 7 is kept.
set xtrtol=7
run

* READS ON ATB AFTER EACH REPLAY
* The second trim starts as the first reads end, and its steps start after its six priming cycles.
* The run ends as the second reads end.
meas tran t_ripple when v(ripple_o)=0.6 rise=1
meas tran t_end when v(finished_o)=0.6 rise=1
let t_second_trim = t_ripple - 30u
let t1_from = t_second_trim - 26.5u
let t1_to = t_second_trim - 25.5u
let t2_from = t_second_trim - 6.5u
let t2_to = t_second_trim - 5.5u
meas tran clean_s1 avg i(vatb) from=t1_from to=t1_to
meas tran clean_s2 avg i(vatb) from=t2_from to=t2_to
let t1_from = t_end - 26.5u
let t1_to = t_end - 25.5u
let t2_from = t_end - 6.5u
let t2_to = t_end - 5.5u
meas tran stepped_s1 avg i(vatb) from=t1_from to=t1_to
meas tran stepped_s2 avg i(vatb) from=t2_from to=t2_to
let shift1_na = abs(stepped_s1 - clean_s1)*1e9
let shift2_na = abs(stepped_s2 - clean_s2)*1e9
let offset_shift_na = shift1_na
if shift2_na gt offset_shift_na
  let offset_shift_na = shift2_na
end
print shift1_na shift2_na

* The square wave has edges only inside its window, so the figure stands only if the stepped
* channel lies in it.
meas tran t_ripple_end when v(ripple_o)=0.6 fall=1
let inside = 0
if t_ripple ge square_from
  if t_ripple_end le square_to
    let inside = 1
  end
end
if inside
  print edge_lead_ns ripple_inward ripple_amp
  print offset_shift_na
else
  echo "supply: the stepped channel lies outside the square wave's window"
end

* COST OF THE RUN
let time_points = length(time)
print time_points
rusage
.endc
.end
