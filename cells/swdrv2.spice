.subckt swdrv2 en1 en2 p1 p2 p1b p2b sw swb vddq vss

* LATCH
XMP1 swb sw vddq vddq sg13_hv_pmos w=0.3u l=1u $ weak, so either set stack wins with en at 1.08 V
XMP2 sw swb vddq vddq sg13_hv_pmos w=0.5u l=0.4u
XMN0 sw swb vss vss sg13_hv_nmos w=0.3u l=0.45u $ holds sw low while the phase is high with en low

* SET IN PHASE 1
XMN1 swb p1 stack1 vss sg13_hv_nmos w=1u l=0.45u
XMN2 stack1 en1 vss vss sg13_hv_nmos w=1u l=0.45u

* SET IN PHASE 2
XMN3 swb p2 stack2 vss sg13_hv_nmos w=1u l=0.45u
XMN4 stack2 en2 vss vss sg13_hv_nmos w=1u l=0.45u

* RESET IN THE GAPS
XMN5 sw p1b stack_reset vss sg13_hv_nmos w=1u l=0.45u
XMN6 stack_reset p2b vss vss sg13_hv_nmos w=1u l=0.45u
.ends
