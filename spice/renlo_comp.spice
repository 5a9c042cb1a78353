* Renlo compensation, R_AZC control and bleeder control

.subckt renlo_comp VIN VSS VSNS V1 VG NB PB CQ BL

* Cm, four units from the sensed output to V1
XCM1 V1 VSNS sky130_fd_pr__cap_mim_m3_1 W=25 L=22.5 MF=1 m=1
XCM2 V1 VSNS sky130_fd_pr__cap_mim_m3_1 W=25 L=22.5 MF=1 m=1
XCM3 V1 VSNS sky130_fd_pr__cap_mim_m3_1 W=25 L=22.5 MF=1 m=1
XCM4 V1 VSNS sky130_fd_pr__cap_mim_m3_1 W=25 L=22.5 MF=1 m=1

* Cq, four units to the quiet ground, and R_AZC
XCQ1 CQ VSS sky130_fd_pr__cap_mim_m3_1 W=25 L=22.5 MF=1 m=1
XCQ2 CQ VSS sky130_fd_pr__cap_mim_m3_1 W=25 L=22.5 MF=1 m=1
XCQ3 CQ VSS sky130_fd_pr__cap_mim_m3_1 W=25 L=22.5 MF=1 m=1
XCQ4 CQ VSS sky130_fd_pr__cap_mim_m3_1 W=25 L=22.5 MF=1 m=1
XMRAZC CQ GF V1 V1 sky130_fd_pr__pfet_g5v0d10v5 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* Load sense, a 1:1000 copy of the pass device
XMSEN SEN VG VIN VIN sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSD SEN SEN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSM A SEN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* I_R, a fixed 1.25 uA less the sensed copy
XMI0 A PB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 L=4 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMAD A A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMAM GR A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=4 W=2.3 nf=1 ad=0.667 as=0.667 pd=5.18 ps=5.18
XMFL GR NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=20 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ floor, so CQ keeps a DC path at heavy load

* Replica MR on V1 itself, same size and body as R_AZC
* Its source sits exactly at R_AZC's, so R_AZC follows I_R and not the supply. The current it takes
* from V1 is put back by MCPS, a copy of the same I_R and floor.
XMR GR GR V1 V1 sky130_fd_pr__pfet_g5v0d10v5 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMAM2 CP A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=4 W=2.3 nf=1 ad=0.667 as=0.667 pd=5.18 ps=5.18
XMFL2 CP NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=20 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCPD CP CP VIN VIN sky130_fd_pr__pfet_g5v0d10v5 L=4 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMCPS V1 CP VIN VIN sky130_fd_pr__pfet_g5v0d10v5 L=4 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ weak inversion, saturated at 0.2 V

* R_AZC gate filter near 0.3 MHz, returned to V1 so that R_AZC holds its state when V1 moves
XRF GF GR VSS sky130_fd_pr__res_high_po W=0.35 L=300 mult=1 m=1
XCF GF V1 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1

* Bleeder control, slow on purpose
* MBLD carries a fiftieth of a unit (about 20 nA) less a small copy of the sensed current, and MCBL holds its gate,
* so the bleeder follows the load over tens of microseconds. A bleeder that answered VG at loop speed
* was a second output path in parallel with the pass device and cost the no-load margin when cold.
XMIB BL PB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 L=20 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMSB2 BL SEN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=3 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBLD BL BL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMCBL VSS BL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=20 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ gate capacitor, about 1.5 pF

.ends
