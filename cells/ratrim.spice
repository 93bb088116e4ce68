.subckt ratrim vdda vss vddd clk iref isens1 isens2 atb clkd cmp en_split en_step en_loadref en_loadsb en_accept en_reject en_bload en_bout en_ax en_rd en_atb en_pin_1 en_sfb_1 en_gfs_1 en_ssb1_1 en_ssb2_1 en_gsb1_1 en_gsb2_1 en_pin_2 en_sfb_2 en_gfs_2 en_ssb1_2 en_ssb2_2 en_gsb1_2 en_gsb2_2 en_sbpark

* BIAS AND CLOCK
XBIAS iref vbp vbpc vbnc iref_st vddq vdda vss bias
XCLK clk p1 p1b p2 p2b clkd clkhb vdda vddq vddd vss clockgen

* CONVERTER
XST w sbus iref_st split splitb step stepb loadref loadrefb loadsb loadsbb p2 vbp vbpc vbnc vdda vss staircase
XACC w sbus step stepb accept acceptb reject bload bloadb bout ax axb p2 vbp vbpc vbnc vdda vss accumulator
XCMP x x y rdb rd clkhb cmp vbp vbpc vdda vddq vddd vss comparator

* SENSOR INTERFACES
XSI1 isens1 sbus pin_1 pin_1b sfb_1 sfb_1b gfs_1 gfs_1b ssb_1 ssb_1b gsb_1 gsb_1b vbp vbpc vbnc vdda vss sensif
XSI2 isens2 sbus pin_2 pin_2b sfb_2 sfb_2b gfs_2 gfs_2b ssb_2 ssb_2b gsb_2 gsb_2b vbp vbpc vbnc vdda vss sensif

* BUS SWITCHES
XMRD sbus rd x vss sg13_hv_nmos w=1u l=0.45u
XMTB sbus tbus atb vss sg13_hv_nmos w=1u l=0.45u
XMSP sbus sbpark x vss sg13_hv_nmos w=1u l=0.45u $ the precharge loop on x holds an idle bus at the trip point

* SWITCH DRIVERS
XD_split en_split p1 p1b split splitb vddq vss swdrv
XD_step en_step p1 p1b step stepb vddq vss swdrv
XD_loadref en_loadref p1 p1b loadref loadrefb vddq vss swdrv
XD_loadsb en_loadsb p1 p1b loadsb loadsbb vddq vss swdrv
XD_accept en_accept p1 p1b accept acceptb vddq vss swdrv
XD_reject en_reject p1 p1b reject rejectb vddq vss swdrv
XD_bload en_bload p1 p1b bload bloadb vddq vss swdrv
XD_bout en_bout p1 p1b bout boutb vddq vss swdrv
XD_ax en_ax p2 p2b ax axb vddq vss swdrv
XD_rd en_rd p2 p2b rd rdb vddq vss swdrv
XD_tbus en_atb p1 p1b tbus tbusb vddq vss swdrv
XD_pin_1 en_pin_1 p1 p1b pin_1 pin_1b vddq vss swdrv
XD_sfb_1 en_sfb_1 p1 p1b sfb_1 sfb_1b vddq vss swdrv
XD_gfs_1 en_gfs_1 p1 p1b gfs_1 gfs_1b vddq vss swdrv
XD_pin_2 en_pin_2 p1 p1b pin_2 pin_2b vddq vss swdrv
XD_sfb_2 en_sfb_2 p1 p1b sfb_2 sfb_2b vddq vss swdrv
XD_gfs_2 en_gfs_2 p1 p1b gfs_2 gfs_2b vddq vss swdrv
XD_sbpark en_sbpark p1 p1b sbpark sbparkb vddq vss swdrv
XD_ssb_1 en_ssb1_1 en_ssb2_1 p1 p2 p1b p2b ssb_1 ssb_1b vddq vss swdrv2
XD_gsb_1 en_gsb1_1 en_gsb2_1 p1 p2 p1b p2b gsb_1 gsb_1b vddq vss swdrv2
XD_ssb_2 en_ssb1_2 en_ssb2_2 p1 p2 p1b p2b ssb_2 ssb_2b vddq vss swdrv2
XD_gsb_2 en_gsb1_2 en_gsb2_2 p1 p2 p1b p2b gsb_2 gsb_2b vddq vss swdrv2

* WIRE LOAD ESTIMATES
* Routes of the top level between the blocks. The staircase and the accumulator bring their own
* wiring from their extracted layout.
XWSB sbus vss cparasitic c=80f $ bus across both sensor interfaces, the accumulator and the staircase
XWX x vss cparasitic c=20f
XWCLKHB clkhb vss cparasitic c=10f $ latch strobe from the clock generator
* The bias lines run between wires of their own rail, as in the drawn blocks, so only a few fF of their
* route reach the opposite rail, where a supply step would kick them.
XWVBP vbp vdda cparasitic c=30f
XWVBPX vbp vss cparasitic c=2f
XWVBPC vbpc vdda cparasitic c=30f
XWVBPCX vbpc vss cparasitic c=2f
XWVBNC vbnc vss cparasitic c=30f
XWVBNCX vbnc vdda cparasitic c=2f
XWW w vss cparasitic c=30f
XWP1 p1 vss cparasitic c=300f $ phase lines reach every driver and the parks
XWP2 p2 vss cparasitic c=300f
XW_split split vss cparasitic c=20f
XW_step step vss cparasitic c=20f
XW_loadref loadref vss cparasitic c=20f
XW_loadsb loadsb vss cparasitic c=20f
XW_accept accept vss cparasitic c=20f
XW_reject reject vss cparasitic c=20f
XW_bload bload vss cparasitic c=20f
XW_bout bout vss cparasitic c=20f
XW_ax ax vss cparasitic c=20f
XW_rd rd vss cparasitic c=20f
XW_tbus tbus vss cparasitic c=20f
XW_pin_1 pin_1 vss cparasitic c=20f
XW_sfb_1 sfb_1 vss cparasitic c=20f
XW_gfs_1 gfs_1 vss cparasitic c=20f
XW_pin_2 pin_2 vss cparasitic c=20f
XW_sfb_2 sfb_2 vss cparasitic c=20f
XW_gfs_2 gfs_2 vss cparasitic c=20f
XW_sbpark sbpark vss cparasitic c=20f
XW_ssb_1 ssb_1 vss cparasitic c=20f
XW_gsb_1 gsb_1 vss cparasitic c=20f
XW_ssb_2 ssb_2 vss cparasitic c=20f
XW_gsb_2 gsb_2 vss cparasitic c=20f

.ends ratrim
