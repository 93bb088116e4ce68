.subckt swdrv en ph phb sw swb vddq vss

* PRECHARGE IN THE GAPS
XMP1 swb ph vddq vddq sg13_hv_pmos w=0.5u l=0.45u

* EVALUATE IN THE PHASE
* The source sits on phb, which is low only in this phase, so a single device makes en AND phase.
* While the phase is high with en low, swb holds its precharge; leakage moves it by millivolts.
XMN1 swb en phb vss sg13_hv_nmos w=1u l=0.45u

* OUTPUT
XMP2 sw swb vddq vddq sg13_hv_pmos w=1u l=0.45u
XMN2 sw swb vss vss sg13_hv_nmos w=0.5u l=0.45u
.ends
