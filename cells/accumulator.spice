.subckt accumulator w sbus step stepb accept acceptb reject bload bloadb bout ax axb p2 vbp vbpc vbnc vdda vss

* COPIERS
XA a ga ga step stepb vbp vbpc vbnc vdda vss copier
XB b gb gb accept acceptb vbp vbpc vbnc vdda vss copier

* I/O CAPACITORS
* They slow the drift of a held I/O node through the non-overlap gaps.
XCIOA a vss cap_cmim w=13u l=13u
XCIOB b vss cap_cmim w=13u l=13u

* EXTRA GATE SWITCH OF B
XMG1 b bload gb vss sg13_hv_nmos w=0.6u l=0.45u
XMD1 gb bloadb gb vss sg13_hv_nmos w=0.3u l=0.45u

* TRIAL: A SAMPLES B OUT PLUS THE WEIGHT
XMS1 w step a vss sg13_hv_nmos w=1u l=0.45u
XMS2 a step b vss sg13_hv_nmos w=1u l=0.45u

* ACCEPT AND REJECT
XMS3 a accept b vss sg13_hv_nmos w=1u l=0.45u
XMS4 b reject dl vss sg13_hv_nmos w=1u l=0.45u

* BUS
XMS5 b bload sbus vss sg13_hv_nmos w=1u l=0.45u
XMS6 b bout sbus vss sg13_hv_nmos w=1u l=0.45u
XMS7 a ax sbus vss sg13_hv_nmos w=1u l=0.45u

* PARK
* A goes to DL2 whenever it neither samples, nor feeds B, nor drives the bus, so a rejected trial and
* the second p2 of a bit leave no open I/O node.
XMS8 b p2 dl vss sg13_hv_nmos w=1u l=0.45u
XMS9 a stepb park1 vss sg13_hv_nmos w=1u l=0.45u
XMS10 park1 acceptb park2 vss sg13_hv_nmos w=1u l=0.45u
XMS11 park2 axb dl vss sg13_hv_nmos w=1u l=0.45u

* DUMMY LOAD DL2
XML dld dl vss vss sg13_hv_nmos w=0.5u l=5u
XMLC dl vbnc dld vss sg13_hv_nmos w=4u l=1u
XMLP dlp vbp vdda vdda sg13_hv_pmos w=12u l=4u ng=12
XMLPC dl vbpc dlp vdda sg13_hv_pmos w=2u l=1u ng=2

.ends accumulator
