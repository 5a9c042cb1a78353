* Renlo stage 1

.subckt renlo_ota VIN VSS REF FB V1 NB

* Native pair, FB on the diode side so that stage 1 is non-inverting to V1
* L of 2 keeps the pair in weak inversion and its Vt mismatch low
XM1 X FB TAIL VSS sky130_fd_pr__nfet_05v0_nvt L=2 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XM2 V1 REF TAIL VSS sky130_fd_pr__nfet_05v0_nvt L=2 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* Tail, 3.5 NB units; a larger tail raises the crossover and costs the no-load margin
XMT TAIL NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=4 W=7 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58

* Mirror, 16/4 for a Vdsat under 0.2 V, so that M4 stays saturated at ff_hot and 50 uA, where V1 sits
* 0.32 V under VIN
XM3 X X VIN VIN sky130_fd_pr__pfet_g5v0d10v5 L=4 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM4 V1 X VIN VIN sky130_fd_pr__pfet_g5v0d10v5 L=4 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* Cff, eight Cm-sized units from the mirror node to VSS
* On a rising supply edge Cff holds X back, so M4 supplies the charge that Cm and Cq need to
* follow VIN. Its mirror pole also lowers the light-load crossover.
XCFF1 X VSS sky130_fd_pr__cap_mim_m3_1 W=25 L=22.5 MF=1 m=1
XCFF2 X VSS sky130_fd_pr__cap_mim_m3_1 W=25 L=22.5 MF=1 m=1
XCFF3 X VSS sky130_fd_pr__cap_mim_m3_1 W=25 L=22.5 MF=1 m=1
XCFF4 X VSS sky130_fd_pr__cap_mim_m3_1 W=25 L=22.5 MF=1 m=1
XCFF5 X VSS sky130_fd_pr__cap_mim_m3_1 W=25 L=22.5 MF=1 m=1
XCFF6 X VSS sky130_fd_pr__cap_mim_m3_1 W=25 L=22.5 MF=1 m=1
XCFF7 X VSS sky130_fd_pr__cap_mim_m3_1 W=25 L=22.5 MF=1 m=1
XCFF8 X VSS sky130_fd_pr__cap_mim_m3_1 W=25 L=22.5 MF=1 m=1

* Falling-edge assist
* MSB copies M3's current against a half-unit reference. When a falling supply leaves X above its
* level, M3 starves and the shortfall, mirrored up by 5, pulls X, V1 and the tail down. The currents
* at Z are large enough that Z's wiring does not slow the assist.
* In regulation the copy exceeds the reference and the assist carries only MZP's keep-alive, about
* 2 uA in each output, which also gives M4 room to fall on a falling edge. A gain of 40 chattered, and a keep-alive near MSB's copy turns the assist on in regulation at ff_hot.
XMSB Z X VIN VIN sky130_fd_pr__pfet_g5v0d10v5 L=4 W=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMZ Z NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMZP Z NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=4 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ keep-alive, so the assist answers without delay
XMZD Z Z VIN VIN sky130_fd_pr__pfet_g5v0d10v5 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMZM BD Z VIN VIN sky130_fd_pr__pfet_g5v0d10v5 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMBD BD BD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBT TAIL BD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBX X BD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBV V1 BD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches MBX, so the keep-alive adds no offset

.ends
