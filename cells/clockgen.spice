.subckt clockgen clk p1 p1b p2 p2b clkd vdda vddq vddd vss

* INPUT INVERTER
XMN1 clkb clk vss vss sg13_hv_nmos w=1u l=0.45u
XMP1 clkb clk vddd vddd sg13_hv_pmos w=2u l=0.4u

* LEVEL SHIFTER
XMN2 clkhb clk vss vss sg13_hv_nmos w=2u l=0.45u
XMN3 clkh clkb vss vss sg13_hv_nmos w=2u l=0.45u
XMP2 clkhb clkh vdda vdda sg13_hv_pmos w=0.5u l=2u $ weak, so the pull-downs win with a 1.08 V gate
XMP3 clkh clkhb vdda vdda sg13_hv_pmos w=0.5u l=2u

* PHASE 1 GATE
XMN4 p1b clkh stack1 vss sg13_hv_nmos w=2u l=0.45u
XMN5 stack1 arm1 vss vss sg13_hv_nmos w=2u l=0.45u
XMP4 p1b clkh vddq vddq sg13_hv_pmos w=2u l=0.4u
XMP5 p1b arm1 vddq vddq sg13_hv_pmos w=2u l=0.4u
XMN6 p1 p1b vss vss sg13_hv_nmos w=1u l=0.45u
XMP6 p1 p1b vddq vddq sg13_hv_pmos w=2u l=0.4u

* PHASE 2 GATE
XMN7 p2b clkhb stack2 vss sg13_hv_nmos w=2u l=0.45u
XMN8 stack2 arm2 vss vss sg13_hv_nmos w=2u l=0.45u
XMP7 p2b clkhb vddq vddq sg13_hv_pmos w=2u l=0.4u
XMP8 p2b arm2 vddq vddq sg13_hv_pmos w=2u l=0.4u
XMN9 p2 p2b vss vss sg13_hv_nmos w=1u l=0.45u
XMP9 p2 p2b vddq vddq sg13_hv_pmos w=2u l=0.4u

* PHASE 1 DELAY
* The RC stages are driven from vdda copies of the phases: charging them from vddq would dip it by 150 mV.
XMN10 copy1 p1b vss vss sg13_hv_nmos w=0.5u l=0.45u
XMP10 copy1 p1b vdda vdda sg13_hv_pmos w=1u l=0.4u
XR1 copy1 delay1 vss rppd w=0.5u l=655u b=0
XC1 delay1 vss cap_cmim w=26u l=26u
XMN11 arm2 delay1 vss vss sg13_hv_nmos w=0.5u l=2u $ long against crossbar current on the RC edge
XMP11 arm2 delay1 vdda vdda sg13_hv_pmos w=1u l=2u

* PHASE 2 DELAY
XMN12 copy2b p2 vss vss sg13_hv_nmos w=0.5u l=0.45u
XMP12 copy2b p2 vdda vdda sg13_hv_pmos w=1u l=0.4u
XR2 copy2b delay2 vss rppd w=0.5u l=240u b=0 $ first third of the gap, up to the clkd edge
XC2 delay2 vss cap_cmim w=26u l=26u
XMN13 late2 delay2 vss vss sg13_hv_nmos w=0.5u l=2u
XMP13 late2 delay2 vdda vdda sg13_hv_pmos w=1u l=2u
XR3 late2 delay3 vss rppd w=0.5u l=425u b=0
XC3 delay3 vss cap_cmim w=26u l=26u
XMN14 arm1 delay3 vss vss sg13_hv_nmos w=0.5u l=2u
XMP14 arm1 delay3 vdda vdda sg13_hv_pmos w=1u l=2u

* LOGIC CLOCK
XMN15 clkd late2 vss vss sg13_hv_nmos w=1u l=0.45u
XMP15 clkd late2 vddd vddd sg13_hv_pmos w=3u l=0.4u ng=2
.ends
