* Renlo top level
* hand-written; its blocks are netlisted into build/netlist

.subckt renlo VIN VSS VREF VOUT VSNS
xbias VIN VSS NB PC renlo_bias
xcore VIN VSS VREF FB VSNS VG NB BL V1 CQ renlo_core
xpass VIN VSS VG VOUT BL renlo_pass
xdiv VSNS FB VSS renlo_divider

* open-sense guard: holds VOUT near 1.85 V if VSNS is left open
xlink VOUT VSNS VSS sky130_fd_pr__res_high_po W=1.41 L=40 mult=1 m=1

* reference pull-down, 30 to 72 nA over the corners, so an open REF cannot float the native gates
xrefpd VREF NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=20 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* estimated wire loads
cwvg VG VSS 200f
cwfb FB VSS 20f
cwsns VSNS VSS 40f
cwnb NB VSS 30f
.ends
