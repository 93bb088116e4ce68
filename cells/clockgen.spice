.subckt clockgen clk p1 p1b p2 p2b clkd vdda vddq vddd vss

* INPUT FILTER
* Slow the clock edge to about 30 ns before the level shifter. A sharp edge lets ngspice take the whole
* shift in one 10 ns step, and without device limiting the Newton iteration then diverges.
XR0 clk clkf vss rppd w=0.5u l=390u b=0
XC0 clkf vss cap_cmim w=7u l=7u

* LEVEL SHIFTER
* Ratioed rather than cross-coupled, for the same reason. The load gate sits on clkf, which cuts
* its current to about 1.5 uA while clk is high.
XMN1 clkhb clkf vss vss sg13_hv_nmos w=2u l=0.45u
XMP1 clkhb clkf vdda vdda sg13_hv_pmos w=0.5u l=10u
XMN2 clkh clkhb vss vss sg13_hv_nmos w=2u l=0.45u
XMP2 clkh clkhb vdda vdda sg13_hv_pmos w=4u l=0.4u ng=2

* DELAY LINE
XR1 clkh ramp vss rppd w=0.5u l=720u b=0
XC1 ramp vss cap_cmim w=26u l=26u

* LOGIC CLOCK
XMN3 early ramp vss vss sg13_hv_nmos w=4u l=2u $ low threshold: trips in the first half of the gap
XMP3 early ramp vdda vdda sg13_hv_pmos w=0.5u l=4u
XMN4 clkd early vss vss sg13_hv_nmos w=1u l=0.45u
XMP4 clkd early vddd vddd sg13_hv_pmos w=3u l=0.4u ng=2

* ARMING
* The capacitors stretch the arming edges over tens of ns, so the time step has already shrunk when
* the phase gates switch. Without them ngspice meets those edges with 30 ns steps and stops.
XMN5 late ramp vss vss sg13_hv_nmos w=0.5u l=2u
XMP5 late ramp vdda vdda sg13_hv_pmos w=2u l=2u
XC2 late vss cap_cmim w=7u l=7u
XMN6 arm late vss vss sg13_hv_nmos w=0.5u l=0.45u
XMP6 arm late vdda vdda sg13_hv_pmos w=1u l=0.4u
XC3 arm vss cap_cmim w=7u l=7u

* PHASE 1 GATE
XMN7 p1b clkh stack vss sg13_hv_nmos w=2u l=0.45u
XMN8 stack arm vss vss sg13_hv_nmos w=2u l=0.45u
XMP7 p1b clkh vddq vddq sg13_hv_pmos w=2u l=0.4u
XMP8 p1b arm vddq vddq sg13_hv_pmos w=2u l=0.4u
XMN9 p1 p1b vss vss sg13_hv_nmos w=1u l=0.45u
XMP9 p1 p1b vddq vddq sg13_hv_pmos w=2u l=0.4u

* PHASE 2 GATE
XMN10 p2 clkh vss vss sg13_hv_nmos w=1u l=0.45u
XMN11 p2 arm vss vss sg13_hv_nmos w=1u l=0.45u
XMP10 p2 arm series vddq sg13_hv_pmos w=4u l=0.4u ng=2
XMP11 series clkh vddq vddq sg13_hv_pmos w=4u l=0.4u ng=2
XMN12 p2b p2 vss vss sg13_hv_nmos w=1u l=0.45u
XMP12 p2b p2 vddq vddq sg13_hv_pmos w=1u l=0.4u
.ends
