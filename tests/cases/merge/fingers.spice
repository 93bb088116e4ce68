* pair, extracted by Magic
.subckt pair out in bias vdd vss
X0 out in tail vss sg13_hv_nmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=0.45u pre_layout=0
X1 tail in out vss sg13_hv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.45u pre_layout=0
X2 out in tail vss sg13_hv_nmos ad=0.19p pd=1.38u as=0
+ ps=0 w=1u l=0.45u pre_layout=0
X3 out in tail vss sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=1u pre_layout=0
X4 tail bias vss vss sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=2u l=4u pre_layout=0
X5 vss vss vss vss sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=2u l=4u pre_layout=0
X6 vdd vdd vdd vdd sg13_hv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=1u pre_layout=0
X7 out vdd vdd vdd sg13_hv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=1u pre_layout=0
X10 out bias out vss sg13_hv_nmos ad=0.102p pd=1.28u as=110.52p ps=1063.84u w=0.3u l=0.45u pre_layout=0
X8 out vss cap_cmim l=13u w=13u
X9 out vss cap_cmim l=13u w=13u
C0 out tail 1.5e-16
C1 out vss 2.5e-15
C2 tail out 5e-17
C3 in out 1e-17
.ends pair
