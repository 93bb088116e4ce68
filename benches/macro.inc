* SUPPLIES AND REFERENCE
* The run starts from discharged nodes and ramps the supplies, because the operating point of the
* switched circuit does not converge.
Vdda vdda_src 0 pwl(0 0 3u {vdd})
* The deck defines the square wave on node square. Benches without supply steps hold it at 0,
* because its edges would cut the time step every 0.5 us for nothing.
Bripple vdda_rip vdda_src V = ripple_amp*v(ripple_on)*v(square)
Rdda vdda_rip vdda 0.1
Bripple_on ripple_on 0 V = v(ripple_o)/vdig
Vddd vddd 0 pwl(0 0 3u {vdig})
Iref vdda iref 1u

* CLOCK AND POWER-UP STEP LIMIT
.include clock.inc

* SENSOR MODEL
* Two currents into the pins, each through 5 MOhm and 2 pF returned to a 1.1 V node. The deck sets
* the angle in degrees on node theta.
Vsen sen_ret 0 1.1
Bsen1 sen_ret isens1 I = ofs1 + amp*v(field_on)*cos(v(theta)*pi/180)
Rsen1 isens1 sen_ret 5meg
Csen1 isens1 sen_ret 2p
Bsen2 sen_ret isens2 I = ofs2 + amp*v(field_on)*sin(v(theta)*pi/180)
Rsen2 isens2 sen_ret 5meg
Csen2 isens2 sen_ret 2p
Bfield field_on 0 V = v(field_o)/vdig

* TESTER ON THE TEST BUS
Vatb atb_src 0 1.4
Rtester atb atb_src 1k

* MACRO
XDUT vdda 0 vddd clk iref isens1 isens2 atb clkd cmp en_split en_step en_loadref en_loadsb en_accept
+ en_reject en_bload en_bout en_ax en_rd en_atb en_pin_1 en_sfb_1 en_gfs_1 en_ssb1_1 en_ssb2_1
+ en_gsb1_1 en_gsb2_1 en_pin_2 en_sfb_2 en_gfs_2 en_ssb1_2 en_ssb2_2 en_gsb1_2 en_gsb2_2 en_sbpark ratrim

* FSM AND TESTER IN ICARUS
* One Icarus engine serves an ngspice process, so the FSM and the tester share one A-card.
acosim [ d_clkd d_rst_n d_mode d_start d_test1 d_test0 d_trim1_8 d_trim1_7 d_trim1_6 d_trim1_5
+ d_trim1_4 d_trim1_3 d_trim1_2 d_trim1_1 d_trim1_0 d_trim2_8 d_trim2_7 d_trim2_6 d_trim2_5
+ d_trim2_4 d_trim2_3 d_trim2_2 d_trim2_1 d_trim2_0 d_cmp d_clk d_done d_trim_sdo d_angle6 d_angle5
+ d_angle4 d_angle3 d_angle2 d_angle1 d_angle0 d_conversions3 d_conversions2 d_conversions1
+ d_conversions0 ]
+ [ d_split d_step d_loadref d_loadsb d_accept d_reject d_bload d_bout d_ax d_rd d_atb d_pin_1
+ d_sfb_1 d_gfs_1 d_ssb1_1 d_ssb2_1 d_gsb1_1 d_gsb2_1 d_pin_2 d_sfb_2 d_gfs_2 d_ssb1_2 d_ssb2_2
+ d_gsb1_2 d_gsb2_2 d_sbpark d_done d_angle6 d_angle5 d_angle4 d_angle3 d_angle2 d_angle1 d_angle0 d_trim_sdo
+ d_rst_n d_mode d_start d_trim1_8 d_trim1_7 d_trim1_6 d_trim1_5 d_trim1_4 d_trim1_3 d_trim1_2
+ d_trim1_1 d_trim1_0 d_trim2_8 d_trim2_7 d_trim2_6 d_trim2_5 d_trim2_4 d_trim2_3 d_trim2_2
+ d_trim2_1 d_trim2_0 d_test1 d_test0 d_field d_finished d_ripple d_position3 d_position2
+ d_position1 d_position0 ] ratrim_bench
abridge_in [clkd cmp clk] [d_clkd d_cmp d_clk] to_logic
.model to_logic adc_bridge in_low={vdig/2} in_high={vdig/2}

* CONVERSION COUNT FOR THE TESTER
Vconversions3 conversions3 0 {vdig*(floor(conversions/8) - 2*floor(conversions/16))}
Vconversions2 conversions2 0 {vdig*(floor(conversions/4) - 2*floor(conversions/8))}
Vconversions1 conversions1 0 {vdig*(floor(conversions/2) - 2*floor(conversions/4))}
Vconversions0 conversions0 0 {vdig*(conversions - 2*floor(conversions/2))}
abridge_conversions [conversions3 conversions2 conversions1 conversions0]
+ [d_conversions3 d_conversions2 d_conversions1 d_conversions0] to_logic

* FSM OUTPUT DRIVERS
* Standard-cell drivers are modelled as 1 ns edges through 2 kOhm.
abridge_out [ d_split d_step d_loadref d_loadsb d_accept d_reject d_bload d_bout d_ax d_rd d_atb
+ d_pin_1 d_sfb_1 d_gfs_1 d_ssb1_1 d_ssb2_1 d_gsb1_1 d_gsb2_1 d_pin_2 d_sfb_2 d_gfs_2 d_ssb1_2
+ d_ssb2_2 d_gsb1_2 d_gsb2_2 d_sbpark ] [split_o step_o loadref_o loadsb_o accept_o reject_o bload_o bout_o
+ ax_o rd_o atb_o pin_1_o sfb_1_o gfs_1_o ssb1_1_o ssb2_1_o gsb1_1_o gsb2_1_o pin_2_o sfb_2_o
+ gfs_2_o ssb1_2_o ssb2_2_o gsb1_2_o gsb2_2_o sbpark_o ] to_vddd
.model to_vddd dac_bridge out_low=0 out_high={vdig} out_undef={vdig/2} t_rise=1n t_fall=1n
Rsplit split_o en_split 2k
Rstep step_o en_step 2k
Rloadref loadref_o en_loadref 2k
Rloadsb loadsb_o en_loadsb 2k
Raccept accept_o en_accept 2k
Rreject reject_o en_reject 2k
Rbload bload_o en_bload 2k
Rbout bout_o en_bout 2k
Rax ax_o en_ax 2k
Rrd rd_o en_rd 2k
Ratb atb_o en_atb 2k
Rpin_1 pin_1_o en_pin_1 2k
Rsfb_1 sfb_1_o en_sfb_1 2k
Rgfs_1 gfs_1_o en_gfs_1 2k
Rssb1_1 ssb1_1_o en_ssb1_1 2k
Rssb2_1 ssb2_1_o en_ssb2_1 2k
Rgsb1_1 gsb1_1_o en_gsb1_1 2k
Rgsb2_1 gsb2_1_o en_gsb2_1 2k
Rpin_2 pin_2_o en_pin_2 2k
Rsfb_2 sfb_2_o en_sfb_2 2k
Rgfs_2 gfs_2_o en_gfs_2 2k
Rssb1_2 ssb1_2_o en_ssb1_2 2k
Rssb2_2 ssb2_2_o en_ssb2_2 2k
Rgsb1_2 gsb1_2_o en_gsb1_2 2k
Rgsb2_2 gsb2_2_o en_gsb2_2 2k
Rsbpark sbpark_o en_sbpark 2k

* OBSERVED LOGIC
abridge_obs [ d_done d_angle6 d_angle5 d_angle4 d_angle3 d_angle2 d_angle1 d_angle0 d_field
+ d_finished d_trim_sdo d_ripple d_position3 d_position2 d_position1 d_position0 ] [done_o angle6_o
+ angle5_o angle4_o angle3_o angle2_o angle1_o angle0_o field_o finished_o trim_sdo_o ripple_o
+ position3_o position2_o position1_o position0_o ] to_vddd
abridge_fuses [d_trim1_8 d_trim1_7 d_trim1_6 d_trim1_5 d_trim1_4 d_trim1_3 d_trim1_2 d_trim1_1 d_trim1_0
+ d_trim2_8 d_trim2_7 d_trim2_6 d_trim2_5 d_trim2_4 d_trim2_3 d_trim2_2 d_trim2_1 d_trim2_0]
+ [trim1_8_o trim1_7_o trim1_6_o trim1_5_o trim1_4_o trim1_3_o trim1_2_o trim1_1_o trim1_0_o
+ trim2_8_o trim2_7_o trim2_6_o trim2_5_o trim2_4_o trim2_3_o trim2_2_o trim2_1_o trim2_0_o] to_vddd
