* Renlo pass device and bleeder

.subckt renlo_pass VIN VSS VG VOUT BL

* Pass PMOS, 14.3 times M10
XMP VOUT VG VIN VIN sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1000 nf=100 ad=145 as=147.9 pd=1029 ps=1049.6

* Bleeder, about 1900 times BL's diode
* It keeps about 20 uA in the pass device with no load, which holds the no-load margin, and fades
* out as the load rises. It sits on the VOUT side, so that the loop probe sees its path.
XMBLM VOUT BL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=2 W=80 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.7

.ends
