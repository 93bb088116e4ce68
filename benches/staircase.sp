* ratrim staircase: successive weights of the staircase, read on w by a meter in each step
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../cells/copier.spice
.include ../cells/staircase.spice
.include ../cells/clockgen.spice
.include ../cells/swdrv.spice
.include ../cells/bias.spice
.param vdd=3.3 vdig=1.2

* SUPPLIES, REFERENCE AND CLOCK
* The run starts from discharged nodes.
Vdda vdda_src 0 pwl(0 0 3u {vdd})
Rdda vdda_src vdda 0.1
Vddd vddd 0 pwl(0 0 3u {vdig})
Iref vdda iref 1u
.include clock.inc

* BLOCKS
XBIAS iref vbp vbpc vbnc iref_st vddq vdda 0 bias
XCLK clk p1 p1b p2 p2b clkd clkhb vdda vddq vddd 0 clockgen
XST w sbus iref_st split splitb step stepb loadref loadrefb 0 vddq p2 vbp vbpc vbnc vdda 0 staircase
XWW w 0 cparasitic c=30f

* SWITCH DRIVERS
XD_loadref en_loadref p1 p1b loadref loadrefb vddq 0 swdrv
XD_split en_split p1 p1b split splitb vddq 0 swdrv
XD_step en_step p1 p1b step stepb vddq 0 swdrv
XD_meter en_meter p1 p1b meter meterb vddq 0 swdrv

* METER ON W
* It holds w at the copiers' zero-signal voltage and takes what C3 delivers in each step. The
* unused bus is held at the same voltage through 100 MOhm.
XMM w meter meter_node 0 sg13_hv_nmos w=1u l=0.45u
Vmeter meter_node 0 1.4
Rsbus sbus meter_node 100meg

* SEQUENCER IN ICARUS
aseq [d_clkd] [d_loadref d_split d_step d_meter] staircase_seq
.model staircase_seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/staircase_seq.vvp"]
abridge_in [clkd] [d_clkd] to_logic
.model to_logic adc_bridge in_low={vdig/2} in_high={vdig/2}
abridge_out [d_loadref d_split d_step d_meter] [loadref_o split_o step_o meter_o] to_vddd
.model to_vddd dac_bridge out_low=0 out_high={vdig} out_undef={vdig/2} t_rise=1n t_fall=1n
Rloadref loadref_o en_loadref 2k
Rsplit split_o en_split 2k
Rstep step_o en_step 2k
Rmeter meter_o en_meter 2k

* SAVED VECTORS
.save v(meter) i(vmeter)
.options method=gear reltol=1e-4
.tran 100n 87u 0 50n uic
.control
set num_threads=1
* ngspice would drop trtol to 1 for the XSPICE devices; the default of 7 is kept.
set xtrtol=7
run

* READINGS OF W, ONE IN THE MIDDLE OF EACH METERED P1
* Rises are counted from the end of the clock hold, as in the radix bench.
foreach k 0 1 2 3 4 5
  let index = $k + 1
  meas tran t_meter when v(meter)=1.6 rise=$&index td=10u
  let t_from = t_meter + 0.6u
  let t_to = t_meter + 1.6u
  meas tran i_meter avg i(vmeter) from=t_from to=t_to
  let read_{$k} = i_meter
end

* RATIO OF SUCCESSIVE WEIGHTS
* Differences take out any offset of C3; four steps between them average the ratio.
let d0 = read_1 - read_0
let d4 = read_5 - read_4
let ratio = (d4/d0)^0.25
let first_weight_ua = abs(d0/(1 - ratio))*1e6
print ratio
print first_weight_ua

* COST OF THE RUN
let time_points = length(time)
print time_points
rusage
.endc
.end
