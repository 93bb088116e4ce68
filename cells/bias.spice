.subckt bias iref vbp vbpc vbnc iref_st vddq vdda vss

* REFERENCE MIRROR
XMN1 iref iref vss vss sg13_hv_nmos w=4u l=20u $ large, because the mirror to the staircase reference scales every weight
XMN2 vbp iref vss vss sg13_hv_nmos w=3.96u l=20u $ 1 % narrow: its drain sits 1.5 V above the diode
XMN3 vbpc iref vss vss sg13_hv_nmos w=4u l=20u

* SOURCE BIAS
XMP1 vbp vbp vdda vdda sg13_hv_pmos w=8.64u l=8u ng=4 $ 8 % wide against the 4 um sources, as XMP6; four times the first area

* CASCODE BIAS
XMP2 drain_ref drain_ref vdda vdda sg13_hv_pmos w=2u l=4u ng=2 $ its Vsg holds the J drains 1 V below vdda
XMP3 vbpc vbpc drain_ref vdda sg13_hv_pmos w=4u l=1u ng=4

* COPIER REPLICA
XMP4 replica vbp vdda vdda sg13_hv_pmos w=12u l=4u ng=12
XMP5 vbnc vbpc replica vdda sg13_hv_pmos w=12u l=1u ng=12
XR1 vbnc memory vss rppd w=0.5u l=312u b=0 $ 0.48 V over the memory Vgs puts the memory drain near 0.95 V
XMN4 memory memory vss vss sg13_hv_nmos w=0.5u l=5u

* START CURRENT
XMP6 start_drain vbp vdda vdda sg13_hv_pmos w=6.16u l=8u ng=3
XMP7 iref_st drain_ref start_drain vdda sg13_hv_pmos w=4u l=1u ng=4 $ gate on drain_ref leaves headroom to vdda-0.8 V

* SWITCH-GATE SUPPLY
XR2 vdda vddq vss rppd w=0.5u l=192u b=0
XC1 vddq vss cap_cmim w=58u l=58u
XC2 vddq vss cap_cmim w=58u l=58u
XC3 vddq vss cap_cmim w=58u l=58u
XC4 vddq vss cap_cmim w=58u l=58u

* DECOUPLING
XC5 vdda vbp cap_cmim w=36.5u l=36.5u
XC6 vdda vbpc cap_cmim w=36.5u l=36.5u
XC7 vdda drain_ref cap_cmim w=26u l=26u
XC8 vbnc vss cap_cmim w=36.5u l=36.5u
XC9 iref vss cap_cmim w=26u l=26u
.ends
