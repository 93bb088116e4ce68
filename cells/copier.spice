.subckt copier io g gm sw swb vbp vbpc vbnc vdda vss wmem=0.5u lmem=5u fmem=1 wsrc=12u lsrc=4u fsrc=12 wcas=4u

* MEMORY
* The memory gate has a port of its own, joined to g by the level above, so a bench can break the loop there.
XMN d gm vss vss sg13_hv_nmos w={wmem} l={lmem} ng={fmem} $ long channel keeps gm near 8 uS at 3 uA
XMC io vbnc d vss sg13_hv_nmos w={wcas} l=1u ng=1
XCS g vss cap_cmim w=36.5u l=36.5u $ 2 pF holds kT/C noise near 0.35 nA rms

* SOURCE J
XMP s vbp vdda vdda sg13_hv_pmos w={wsrc} l={lsrc} ng={fsrc}
XMPC io vbpc s vdda sg13_hv_pmos w=2u l=1u ng=2 $ narrow: its overlap and drain junction couple the I/O node to VDDA

* GATE SWITCH
XMS io sw g vss sg13_hv_nmos w=0.6u l=0.45u ng=1
XMD g swb g vss sg13_hv_nmos w=0.3u l=0.45u ng=1 $ half-size dummy takes back the switch channel charge

.ends copier
