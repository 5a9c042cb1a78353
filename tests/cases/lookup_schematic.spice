* Hierarchical schematic of a small two-stage cell for the device lookup test
.subckt pair VIN VSS INP INN OUT NB
XM1 X INN TAIL VSS sky130_fd_pr__nfet_05v0_nvt L=2 W=20 nf=2
XM2 OUT INP TAIL VSS sky130_fd_pr__nfet_05v0_nvt L=2 W=20 nf=2
XM3 X X VIN VIN sky130_fd_pr__pfet_g5v0d10v5 L=4 W=8 nf=1
XM4 OUT X VIN VIN sky130_fd_pr__pfet_g5v0d10v5 L=4 W=8 nf=1
XMT TAIL NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=4 W=10 nf=1
.ends

.subckt follower VIN VSS IN OUT NB
XMF VIN IN OUT VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=12 nf=3
XMS OUT NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=4 W=4 nf=1
XC1 IN OUT sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
.ends

.subckt cell VIN VSS INP INN OUT NB
xpair VIN VSS INP INN MID NB pair
xbuf VIN VSS MID OUT NB follower
.ends
