* Renlo stage 2

.subckt renlo_gain2 VIN VSS V1 VG NB PB

* Native follower between V1 and M7
* It lifts V1 by one native Vgs, so that R_AZC on V1 has gate drive at 2.3 V and -40 C.
* MNFS sinks three NB units, so that V1B's pole stays above the 10 mA crossover against M7's gate.
* MNF is wide to keep that lift small, and with it V1 far enough under VIN for M4 at ff_hot and light load.
XMNF VIN V1 V1B VSS sky130_fd_pr__nfet_05v0_nvt L=1 W=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XMNFS V1B NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=4 W=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16

* Input and 1:4 NMOS mirror
* M7 is wide so that its overdrive stays small at milliamp loads. V1 then moves less on a load step,
* and so does the output that drives it through Cm. At light load M7 is in weak inversion either way.
XM7 N8 V1B VIN VIN sky130_fd_pr__pfet_g5v0d10v5 L=1 W=120 nf=9 ad=19.33 as=19.33 pd=136.2 ps=136.2
XM8 N8 N8 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=25 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XM9 VG N8 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=100 nf=4 ad=14.5 as=21.75 pd=101.2 ps=151.7

* Replica load, the pass device's 1:14.3 copy, and MFIX beside it
* MFIX (about 14 uA) sets stage 2's gain at light load and its pull-down for the load step.
XM10 VG VG VIN VIN sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=70 nf=7 ad=11.6 as=11.6 pd=82.32 ps=82.32
XMFIX VG PB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 L=4 W=74 nf=5 ad=12.88 as=12.88 pd=90.54 ps=90.54

* PB, one NB unit
XMPB PB PB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMNB PB NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Power-on guard
* DB holds V1 and VG at VIN until NB is up, so the pass device stays off while the bias starts.
XMGP1 GP NB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMGP2 GP2 NB GP VIN sky130_fd_pr__pfet_g5v0d10v5 L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMGP3 GP3 NB GP2 VIN sky130_fd_pr__pfet_g5v0d10v5 L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMGP4 D NB GP3 VIN sky130_fd_pr__pfet_g5v0d10v5 L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMGN D NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMGN2 DB D VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMGP5 DB PB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 L=8 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMGU V1 DB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMGV VG DB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCGU VIN D sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XCDB DB VSS sky130_fd_pr__cap_mim_m3_1 W=12 L=12 MF=1 m=1

.ends
