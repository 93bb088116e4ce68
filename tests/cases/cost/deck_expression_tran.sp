* cost case: one buffer and one switch, a stop time set by a parameter
.include cells.spice
Vdd vdd 0 3.3
XB in out vdd 0 buffer
XS out
+ in sw 0 sg13_hv_nmos w=1u l=0.45u
.tran 100n {(10 + 10*periods)*1e-6} 0 50n uic
.end
