.subckt staircase w sbus iref_st split splitb step stepb loadref loadrefb loadsb loadsbb p2 vbp vbpc vbnc vdda vss

* COPIERS
XC1 c1 g1 g1 loadsb loadsbb vbp vbpc vbnc vdda vss copier wmem=0.5u lmem=7.5u fmem=1 wsrc=8u fsrc=8 $ J = 2 uA at the unit copier's current density
XC2 c2 g2 g2 split splitb vbp vbpc vbnc vdda vss copier wmem=1.95u lmem=22.5u fmem=13 wsrc=20.8u lsrc=8u fsrc=13 $ 13 fingers against 12 in C3 set a = 0.52
XC3 w g3 g3 split splitb vbp vbpc vbnc vdda vss copier wmem=1.8u lmem=22.5u fmem=12 wsrc=19.2u lsrc=8u fsrc=12 $ sources at 1.6 by 8 um a finger, because a J mismatch offsets every split

* I/O CAPACITORS
* They slow the drift of a held I/O node through the non-overlap gaps.
XCIO1 c1 vss cap_cmim w=13u l=13u
XCIO2 c2 vss cap_cmim w=13u l=13u
XCIO3 w vss cap_cmim w=13u l=13u

* EXTRA GATE SWITCHES OF C1
XMG1 c1 step g1 vss sg13_hv_nmos w=0.6u l=0.45u
XMD1 g1 stepb g1 vss sg13_hv_nmos w=0.3u l=0.45u
XMG2 c1 loadref g1 vss sg13_hv_nmos w=0.6u l=0.45u
XMD2 g1 loadrefb g1 vss sg13_hv_nmos w=0.3u l=0.45u

* SPLIT
XMS1 c1 split c2 vss sg13_hv_nmos w=1u l=0.45u
XMS2 c1 split w vss sg13_hv_nmos w=1u l=0.45u

* STEP
XMS3 c2 step c1 vss sg13_hv_nmos w=1u l=0.45u

* LOAD FROM REFERENCE
XMS4 iref_st loadref c1 vss sg13_hv_nmos w=1u l=0.45u
XMS5 c2 loadref dl vss sg13_hv_nmos w=1u l=0.45u
XMS6 w loadref dl vss sg13_hv_nmos w=1u l=0.45u
XMS7 iref_st loadrefb dl vss sg13_hv_nmos w=1u l=0.45u $ reference parked whenever C1 does not take it

* LOAD FROM SBUS
XMS8 sbus loadsb c1 vss sg13_hv_nmos w=1u l=0.45u
XMS9 c2 loadsb dl vss sg13_hv_nmos w=1u l=0.45u
XMS10 w loadsb dl vss sg13_hv_nmos w=1u l=0.45u

* PARK IN P2
XMS11 c1 p2 dl vss sg13_hv_nmos w=1u l=0.45u
XMS12 c2 p2 dl vss sg13_hv_nmos w=1u l=0.45u
XMS13 w p2 dl vss sg13_hv_nmos w=1u l=0.45u

* DUMMY LOAD DL1
XML dld dl vss vss sg13_hv_nmos w=0.5u l=5u $ unit memory density, so dl sits at the copiers' zero-signal I/O voltage
XMLC dl vbnc dld vss sg13_hv_nmos w=4u l=1u
XMLP dlp vbp vdda vdda sg13_hv_pmos w=12u l=4u ng=12
XMLPC dl vbpc dlp vdda sg13_hv_pmos w=2u l=1u ng=2

.ends staircase
