.subckt inverter a y vdd vss
XP y a vdd vdd sg13_hv_pmos w=1u l=0.45u
XN y a vss vss sg13_hv_nmos w=1u l=0.45u
.ends inverter
.subckt buffer a y vdd vss
X1 a mid vdd vss inverter
X2 mid y vdd vss inverter
XC y vss cap_cmim w=5u l=5u
.ends buffer
