* cost case: one buffer and one switch, 10 clock cycles after the hold
.include cells.spice
Vdd vdd 0 3.3
XB in out vdd 0 buffer
XS out
+ in sw 0 sg13_hv_nmos w=1u l=0.45u
.tran 100n sixty 0 50n uic
.end
