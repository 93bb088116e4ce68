.subckt sensif pin sbus pinsel pinselb sfb sfbb gfs gfsb ssb ssbb gsb gsbb vbp vbpc vbnc vdda vss

* COPIERS
XS s gs gs pinsel pinselb vbp vbpc vbnc vdda vss copier
XG g gg gg gfs gfsb vbp vbpc vbnc vdda vss copier

* EXTRA GATE SWITCH OF S
XMG1 s sfb gs vss sg13_hv_nmos w=0.6u l=0.45u
XMD1 gs sfbb gs vss sg13_hv_nmos w=0.45u l=0.45u $ wider than half: with the bus on the far side, most of the switch charge goes to gs

* SENSOR PIN
XMS1 pin pinsel s vss sg13_hv_nmos w=1u l=0.45u
XMS2 pin pinselb park vss sg13_hv_nmos w=1u l=0.45u $ P holds the pin near the sampling voltage whenever S does not sample

* BUS
XMS3 s ssb sbus vss sg13_hv_nmos w=1u l=0.45u
XMS4 g gsb sbus vss sg13_hv_nmos w=1u l=0.45u

* PARK OF S AND G
* S and G park on a load of their own. On the pin's load the pin current would move S up to 0.4 V
* from the trip point, and the next read would carry that charge to x. Holding s and -s, S and G
* leave their own load near the trip point.
XMS5 s ssbb sp vss sg13_hv_nmos w=1u l=0.45u
XMS6 sp pinselb sgpark vss sg13_hv_nmos w=1u l=0.45u
XMS7 g gsbb sgpark vss sg13_hv_nmos w=1u l=0.45u

* PARK LOAD P
XML pd park vss vss sg13_hv_nmos w=0.5u l=5u
XMLC park vbnc pd vss sg13_hv_nmos w=4u l=1u
XMLP pp vbp vdda vdda sg13_hv_pmos w=12u l=4u ng=12
XMLPC park vbpc pp vdda sg13_hv_pmos w=2u l=1u ng=2

* PARK LOAD Q
XMQ sgpark sgpark vss vss sg13_hv_nmos w=0.5u l=5u $ memory geometry at J, within 7 mV of the trip point without cascodes
XMQP sgpark vbp vdda vdda sg13_hv_pmos w=12u l=4u ng=12

.ends sensif
