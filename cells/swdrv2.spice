.subckt swdrv2 en1 en2 p1 p2 p1b p2b sw swb vddq vss

* PRECHARGE IN THE GAPS
XMP1 swb p1 precharge vddq sg13_hv_pmos w=1u l=0.45u
XMP2 precharge p2 vddq vddq sg13_hv_pmos w=1u l=0.45u

* EVALUATE IN PHASE 1
XMN1 swb p1 stack1 vss sg13_hv_nmos w=1u l=0.45u
XMN2 stack1 en1 vss vss sg13_hv_nmos w=1u l=0.45u

* EVALUATE IN PHASE 2
XMN3 swb p2 stack2 vss sg13_hv_nmos w=1u l=0.45u
XMN4 stack2 en2 vss vss sg13_hv_nmos w=1u l=0.45u

* OUTPUT
XMP3 sw swb vddq vddq sg13_hv_pmos w=1u l=0.45u
XMN5 sw swb vss vss sg13_hv_nmos w=0.5u l=0.45u
.ends
