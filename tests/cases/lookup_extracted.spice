* Flat netlist of the same cell in the form an extraction gives: devices
* renumbered, fingers split, drain and source swapped on some, inner nets
* named after their instance (xpair/X becomes xpair_X)
.subckt cell VIN VSS INP INN OUT NB
X0 xpair_TAIL INN xpair_X VSS sky130_fd_pr__nfet_05v0_nvt ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=2
X1 MID INP xpair_TAIL VSS sky130_fd_pr__nfet_05v0_nvt ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=2
X2 xpair_X INN xpair_TAIL VSS sky130_fd_pr__nfet_05v0_nvt ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=2
X3 xpair_TAIL INP MID VSS sky130_fd_pr__nfet_05v0_nvt ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=2
X4 VIN xpair_X xpair_X VIN sky130_fd_pr__pfet_g5v0d10v5 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=4
X5 xpair_X xpair_X VIN VIN sky130_fd_pr__pfet_g5v0d10v5 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=4
X6 MID xpair_X VIN VIN sky130_fd_pr__pfet_g5v0d10v5 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=4
X7 xpair_tail nb VSS vss sky130_fd_pr__nfet_g5v0d10v5 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=4
X8 out mid vin vss sky130_fd_pr__nfet_g5v0d10v5 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=1
X9 VIN MID OUT VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=1
X10 OUT MID VIN VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=1
X11 VSS NB OUT VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=4
X12 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=4
X13 MID OUT sky130_fd_pr__cap_mim_m3_1 w=10 l=10
C0 MID VSS 2.1f
C1 xpair_X VSS 1.3f
.ends
