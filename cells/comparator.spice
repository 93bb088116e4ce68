.subckt comparator x xg y pre preb p2 p2b cmp vbp vbpc vdda vddq vddd vss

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

* THIRD STAGE
* After a small input z can settle near 0.3 V, where an inverter on vddd is in weak inversion at
* -40 C and its output creeps. This stage swings the decision fully to vdda first, and its load takes
* its gate from vddd, so the swing kicks no bias line.
XMN7 full z vss vss sg13_hv_nmos w=0.5u l=0.45u
XMP7 full vddd vdda vdda sg13_hv_pmos w=0.3u l=20u $ 0.4 to 0.5 uA while z is high

* BUFFERS ON VDDD
XMP3 level full vddd vddd sg13_hv_pmos w=0.5u l=0.45u
XMN3 level full vss vss sg13_hv_nmos w=0.5u l=0.45u
XMP8 zb level vddd vddd sg13_hv_pmos w=0.5u l=0.45u
XMN8 zb level vss vss sg13_hv_nmos w=0.5u l=0.45u

* LATCH
* The pass gate takes zb from the buffers, so the latch takes no charge from the second stage, and a
* weak inverter from cmp holds the latch node outside p2, so no node of the latch floats.
XMN4 hold p2 zb vss sg13_hv_nmos w=0.3u l=0.45u
XMP4 hold p2b zb vddd sg13_hv_pmos w=0.3u l=0.45u
XMP6 hold cmp vddd vddd sg13_hv_pmos w=0.3u l=20u $ keeper, weak, because the pass gate from zb is itself weak at 1.08 V and -40 C
XMN6 hold cmp vss vss sg13_hv_nmos w=0.3u l=20u

* OUTPUT
XMP5 cmp hold vddd vddd sg13_hv_pmos w=2u l=0.45u
XMN5 cmp hold vss vss sg13_hv_nmos w=1u l=0.45u

.ends comparator
