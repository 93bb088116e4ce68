.subckt clockgen clk p1 p1b p2 p2b clkd clkhb vdda vddq vddd vss
* Nothing inside uses vdda any more; the port stays so that the macro netlist keeps its pins.

* INPUT INVERTER
XMN1 clkb clk vss vss sg13_hv_nmos w=1u l=0.45u
XMP1 clkb clk vddd vddd sg13_hv_pmos w=2u l=0.4u

* LEVEL SHIFTER AND NON-OVERLAP LATCH
* clk and clkb pull clkhb and clkh down directly, and each node is pulled up only through a weak
* device gated by the other phase line itself, so one stage shifts the level and sets the gap. The
* 1.08 V pull-downs fight that weak device only during the gap.
XMN4 clkh clkb vss vss sg13_hv_nmos w=1u l=0.45u
XMN5 clkh p2 vss vss sg13_hv_nmos w=1u l=0.45u
XMP5 clkh p2 vddq vddq sg13_hv_pmos w=0.3u l=11u $ weak pull-up sets the gap of about 9.5 ns
XMN6 clkhb clk vss vss sg13_hv_nmos w=1u l=0.45u
XMN7 clkhb p1 vss vss sg13_hv_nmos w=1u l=0.45u
XMP7 clkhb p1 vddq vddq sg13_hv_pmos w=0.3u l=11u

* PHASE BUFFERS
XMN8 p1b clkh vss vss sg13_hv_nmos w=1u l=0.45u
XMP8 p1b clkh vddq vddq sg13_hv_pmos w=2u l=0.4u
XMN9 p1 p1b vss vss sg13_hv_nmos w=1u l=0.45u
XMP9 p1 p1b vddq vddq sg13_hv_pmos w=2u l=0.4u
XMN10 p2b clkhb vss vss sg13_hv_nmos w=1u l=0.45u
XMP10 p2b clkhb vddq vddq sg13_hv_pmos w=2u l=0.4u
XMN11 p2 p2b vss vss sg13_hv_nmos w=1u l=0.45u
XMP11 p2 p2b vddq vddq sg13_hv_pmos w=2u l=0.4u

* LOGIC CLOCK
* clkd rises once p2 is below a VDDD threshold, so new FSM lines never meet a high p2, and
* 5 to 10 ns before p1 rises with the macro's load on p1 and p2.
XMN12 clkd p2 vss vss sg13_hv_nmos w=1u l=0.45u
XMP12 clkd p2 vddd vddd sg13_hv_pmos w=3u l=0.4u ng=2
.ends
