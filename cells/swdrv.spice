.subckt swdrv en ph phb sw swb vddq vss

* LATCH
XMP1 swb sw vddq vddq sg13_hv_pmos w=0.3u l=1u $ weak, so the set stack wins with en at 1.08 V
XMP2 sw swb vddq vddq sg13_hv_pmos w=0.5u l=0.4u
XMN0 sw swb vss vss sg13_hv_nmos w=0.3u l=0.45u $ holds sw low while the phase is high with en low

* SET
XMN1 swb ph stack vss sg13_hv_nmos w=1u l=0.45u
XMN2 stack en vss vss sg13_hv_nmos w=1u l=0.45u

* RESET
XMN3 sw phb vss vss sg13_hv_nmos w=0.5u l=0.45u
.ends
