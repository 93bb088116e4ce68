* ratrim accumulator: transfer gain of the accumulator, fed by the staircase and read by copier A
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../cells/copier.spice
.include ../cells/staircase.spice
.include ../cells/accumulator.spice
.include ../cells/clockgen.spice
.include ../cells/swdrv.spice
.include ../cells/bias.spice
.param vdd=3.3 vdig=1.2

* SUPPLIES, REFERENCE AND CLOCK
* The run starts from discharged nodes.
Vdda vdda_src 0 pwl(0 0 1u {vdd})
Rdda vdda_src vdda 0.1
Vddd vddd 0 pwl(0 0 1u {vdig})
Iref vdda iref 1u
.include clock.inc

* BLOCKS
XBIAS iref vbp vbpc vbnc iref_st vddq vdda 0 bias
XCLK clk p1 p1b p2 p2b clkd clkhb vdda vddq vddd 0 clockgen
XST w sbus iref_st split splitb step stepb loadref loadrefb 0 vddq p2 vbp vbpc vbnc vdda 0 staircase
XACC w sbus step stepb accept acceptb reject bload bloadb 0 ax axb p2 vbp vbpc vbnc vdda 0 accumulator
XWSB sbus 0 cparasitic c=80f
XWW w 0 cparasitic c=30f

* SWITCH DRIVERS
XD_loadref en_loadref p1 p1b loadref loadrefb vddq 0 swdrv
XD_split en_split p1 p1b split splitb vddq 0 swdrv
XD_step en_step p1 p1b step stepb vddq 0 swdrv
XD_accept en_accept p1 p1b accept acceptb vddq 0 swdrv
XD_reject en_reject p1 p1b reject rejectb vddq 0 swdrv
XD_bload en_bload p1 p1b bload bloadb vddq 0 swdrv
XD_ax en_ax p2 p2b ax axb vddq 0 swdrv
XD_meter en_meter p2 p2b meter meterb vddq 0 swdrv

* METER ON THE BUS
* It holds the bus at the copiers' zero-signal voltage and reads what A pushes in p2.
XMM sbus meter meter_node 0 sg13_hv_nmos w=1u l=0.45u
Vmeter meter_node 0 1.4

* SEQUENCER IN ICARUS
aseq [d_clkd] [d_loadref d_split d_step d_accept d_reject d_bload d_ax d_meter] accumulator_seq
.model accumulator_seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/accumulator_seq.vvp"]
abridge_in [clkd] [d_clkd] to_logic
.model to_logic adc_bridge in_low={vdig/2} in_high={vdig/2}
abridge_out [d_loadref d_split d_step d_accept d_reject d_bload d_ax d_meter]
+ [loadref_o split_o step_o accept_o reject_o bload_o ax_o meter_o] to_vddd
.model to_vddd dac_bridge out_low=0 out_high={vdig} out_undef={vdig/2} t_rise=1n t_fall=1n
Rloadref loadref_o en_loadref 2k
Rsplit split_o en_split 2k
Rstep step_o en_step 2k
Raccept accept_o en_accept 2k
Rreject reject_o en_reject 2k
Rbload bload_o en_bload 2k
Rax ax_o en_ax 2k
Rmeter meter_o en_meter 2k

* SAVED VECTORS
.save v(meter) i(vmeter)
.options method=gear reltol=1e-4
* Steps of at most 50 ns: a longer step across a comparator decision stopped a run at the slow corner.
.tran 100n 119.5u 0 50n uic
.control
set num_threads=1
* ngspice would drop trtol to 1 for the XSPICE devices. At 7 the run of slow mismatch sample 3
* stopped with 'Timestep too small' as p1 rose and the sequencer's lines changed, so it is 5.
set xtrtol=5
run

* READINGS OF A, ONE IN THE MIDDLE OF EACH METERED P2
* First pass, every trial rejected: reading k is R0 - w(k), with R0 what B took from the idle bus.
* Second pass, every trial accepted: reading k is R(k) - w(k), with R(k+1) = b R(k) - b w(k).
* Rises are counted from the end of the clock hold, as in the radix bench.
let index = 0
foreach pass 1 2
  foreach k 0 1 2 3
    let index = index + 1
    meas tran t_meter when v(meter)=1.6 rise=$&index td=10u
    let t_from = t_meter + 0.6u
    let t_to = t_meter + 1.6u
    meas tran i_meter avg i(vmeter) from=t_from to=t_to
    let read{$pass}_{$k} = i_meter
  end
end

* GAIN OF THE ACCUMULATOR
* Each accepted transfer gives R(k+1) = b (R(k) - w(k)) + offset, so read2(k+1) - read1(k+1) is
* b read2(k) plus a constant. The slope of a straight line through the three transfers is b, free
* of the offset and of R0, as in the radix bench.
let sum_x = 0
let sum_y = 0
let sum_xx = 0
let sum_xy = 0
foreach k 0 1 2
  let next = $k + 1
  let x = read2_{$k}
  let y = read2_{$&next} - read1_{$&next}
  let sum_x = sum_x + x
  let sum_y = sum_y + y
  let sum_xx = sum_xx + x*x
  let sum_xy = sum_xy + x*y
end
let b_fit = (3*sum_xy - sum_x*sum_y)/(3*sum_xx - sum_x*sum_x)
let c_eff = 0.52/b_fit
print b_fit
print c_eff

* COST OF THE RUN
let time_points = length(time)
print time_points
rusage
.endc
.end
