.subckt clockgen clk p1 p1b p2 p2b clkd clkhb vdda vddq vddd vss

* INPUT INVERTER
XMN1 clkb clk vss vss sg13_hv_nmos w=1u l=0.45u
XMP1 clkb clk vddd vddd sg13_hv_pmos w=2u l=0.4u

* LEVEL SHIFTER
XMN2 clkhb clk vss vss sg13_hv_nmos w=2u l=0.45u
XMN3 clkh clkb vss vss sg13_hv_nmos w=2u l=0.45u
XMP2 clkhb clkh vdda vdda sg13_hv_pmos w=0.5u l=2u $ weak, so the pull-downs win with a 1.08 V gate
XMP3 clkh clkhb vdda vdda sg13_hv_pmos w=0.5u l=2u

* NON-OVERLAP LATCH
* Each phase starts only once the other phase line itself has fallen, so the gap follows the real
* load on p1 and p2.
XMN4 p1n clkhb vss vss sg13_hv_nmos w=1u l=0.45u
XMN5 p1n p2 vss vss sg13_hv_nmos w=1u l=0.45u
XMP4 mid1 clkhb vddq vddq sg13_hv_pmos w=2u l=0.4u
XMP5 p1n p2 mid1 vddq sg13_hv_pmos w=0.3u l=10u $ weak pull-up sets the 9 ns gap
XMN6 p2n clkh vss vss sg13_hv_nmos w=1u l=0.45u
XMN7 p2n p1 vss vss sg13_hv_nmos w=1u l=0.45u
XMP6 mid2 clkh vddq vddq sg13_hv_pmos w=2u l=0.4u
XMP7 p2n p1 mid2 vddq sg13_hv_pmos w=0.3u l=10u

* PHASE BUFFERS
XMN8 p1b p1n vss vss sg13_hv_nmos w=1u l=0.45u
XMP8 p1b p1n vddq vddq sg13_hv_pmos w=2u l=0.4u
XMN9 p1 p1b vss vss sg13_hv_nmos w=1u l=0.45u
XMP9 p1 p1b vddq vddq sg13_hv_pmos w=2u l=0.4u
XMN10 p2b p2n vss vss sg13_hv_nmos w=1u l=0.45u
XMP10 p2b p2n vddq vddq sg13_hv_pmos w=2u l=0.4u
XMN11 p2 p2b vss vss sg13_hv_nmos w=1u l=0.45u
XMP11 p2 p2b vddq vddq sg13_hv_pmos w=2u l=0.4u

* LOGIC CLOCK
* clkd rises once p2 is below a VDDD threshold, so new FSM lines never meet a high p2, and
* about 7 ns before p1 rises.
XMN12 clkd p2 vss vss sg13_hv_nmos w=1u l=0.45u
XMP12 clkd p2 vddd vddd sg13_hv_pmos w=3u l=0.4u ng=2
.ends
