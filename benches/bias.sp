ratrim bias: source, cascode and start-current figures

* CORNER
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=3.3 vdig=1.2

.options method=gear reltol=1e-4
.include ../cells/bias.spice

* DEVICE UNDER TEST
XB iref vbp vbpc vbnc ist vddq vdda 0 bias

* COPIER REPLICA IN SAMPLE
XJ nj vbp vdda vdda sg13_hv_pmos w=12u l=4u ng=12
XJC io vbpc nj vdda sg13_hv_pmos w=2u l=1u ng=2
XNC io vbnc md 0 sg13_hv_nmos w=4u l=1u ng=4
XNM md io 0 0 sg13_hv_nmos w=0.5u l=5u

* SUPPLIES AND LOADS
vdda vdda 0 {vdd}
iref 0 iref 1u
vst ist 0 1.0
iq vddq 0 1.5u $ switch drivers and phase outputs on average

.control
set num_threads=1
op
let j_ua_per_um = @n.xj.nsg13_hv_pmos[ids] / 12 * 1e6
let j_drain_below_vdda = v(vdda) - v(nj)
let mem_margin = v(md) - @n.xnm.nsg13_hv_nmos[vdss]
let casc_margin = v(io) - v(md) - @n.xnc.nsg13_hv_nmos[vdss]
let vtop = v(vdda) - 0.8
print j_ua_per_um j_drain_below_vdda v(vbp) v(vbpc) v(vbnc) v(md) v(io) v(vddq) mem_margin casc_margin
set j = "$&j_ua_per_um"
set vbnc = "$&v(vbnc)"
set vddq = "$&v(vddq)"
set vtop = "$&vtop"

foreach vout 0.9 1.0 2.5 $vtop
  alter vst dc = $vout
  op
  let st_ua = vst#branch * 1e6
  echo "iref_st_ua at $vout V = $&st_ua"
  set st_$vout = "$&st_ua"
end
echo "BIAS j_ua_per_um=$j iref_st_ua_1v0=$st_1.0 iref_st_ua_2v5=$st_2.5 vbnc=$vbnc vddq=$vddq"
.endc
.end
