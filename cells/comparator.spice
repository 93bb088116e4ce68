.subckt comparator x xg y pre preb clkhb cmp vbp vbpc vdda vddq vddd vss

* INTEGRATOR ON X
XMJ1 j1 vbp vdda vdda sg13_hv_pmos w=4u l=4u ng=4
XMJ1C y vbpc j1 vdda sg13_hv_pmos w=4u l=1u ng=4
XMI1 y xg stack1 vss sg13_hv_nmos w=0.5u l=5.12u $ three in series at 1 uA sit within 3 mV of the copier memory Vgs at 3 uA
XMI2 stack1 xg stack2 vss sg13_hv_nmos w=0.5u l=5.12u
XMI3 stack2 xg vss vss sg13_hv_nmos w=0.5u l=5.12u
XMK1 y vddd vss vdda sg13_hv_pmos w=0.5u l=0.45u $ holds y below 2.4 V so J1 stays saturated and leaves vbp alone

* PRECHARGE
XMS x pre y vss sg13_hv_nmos w=0.5u l=0.45u
XMD x pre x vss sg13_hv_nmos w=1.8u l=0.45u $ on pre: returns the charge of the 1u read switches, sized to centre the read offset over the corners

* SECOND STAGE
* J2 runs in every phase: gating this stage with p2 would kick vbp and y as each read starts.
XMJ2 z vbp vdda vdda sg13_hv_pmos w=2u l=4u ng=2
XMN2 z y vss vss sg13_hv_nmos w=0.5u l=27u $ trips at the precharged y with 0.5 uA
XMK2 z vddd vss vdda sg13_hv_pmos w=0.5u l=0.45u

* LATCH
* z can settle anywhere after a small input, so a latch regenerates the decision from it. The clock
* generator's clkhb resets it while clk is low and starts it as clk rises, four stages before p2
* falls and clkd rises, and it holds through p1. The reference is vddd, a supply, so the latch kicks
* no bias line.
XMT tail clkhb vdda vdda sg13_hv_pmos w=1u l=0.45u
XMA inner_a z tail vdda sg13_hv_pmos w=0.5u l=0.45u
XMB inner_b vddd tail vdda sg13_hv_pmos w=0.5u l=0.45u
XMPA out_a out_b inner_a vdda sg13_hv_pmos w=0.5u l=0.45u
XMPB out_b out_a inner_b vdda sg13_hv_pmos w=0.5u l=0.45u
XMNA out_a out_b vss vss sg13_hv_nmos w=0.5u l=0.45u
XMNB out_b out_a vss vss sg13_hv_nmos w=0.5u l=0.45u
XMSA out_a clkhb vss vss sg13_hv_nmos w=0.3u l=0.45u
XMSB out_b clkhb vss vss sg13_hv_nmos w=0.3u l=0.45u
XWTAIL tail vss cparasitic c=1f $ local wiring estimates, alike on both sides
XWINA inner_a vss cparasitic c=1f
XWINB inner_b vss cparasitic c=1f
XWOUTA out_a vss cparasitic c=2f
XWOUTB out_b vss cparasitic c=2f

* OUTPUT
* The output inverter is several times the latch's own capacitance, so a twin on out_b keeps the two
* sides alike. Without it out_b won every decision.
XMP5 cmp out_a vddd vddd sg13_hv_pmos w=2u l=0.45u
XMN5 cmp out_a vss vss sg13_hv_nmos w=1u l=0.45u
XMP6 twin out_b vddd vddd sg13_hv_pmos w=2u l=0.45u
XMN6 twin out_b vss vss sg13_hv_nmos w=1u l=0.45u

.ends comparator
