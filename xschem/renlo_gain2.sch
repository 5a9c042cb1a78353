v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Renlo stage 2} -200 -200 0 0 0.5 0.5 {}
T {input, W 60 so that V1 sits near the
mirror diode level at light load} 40 -40 0 0 0.2 0.2 {}
T {1:4 mirror, so M7 carries a quarter of
stage 2 current and quiescent stays low} 40 280 0 0 0.2 0.2 {}
T {replica load, 1:12.5 of the pass device, so
VG's pole follows the load} 640 -40 0 0 0.2 0.2 {}
T {MFIX 80/4, 10 uA beside M10 at typical, lifts stage 2 gain,
(I10 + Ifix)/I10, to 4.0 at 50 uA (2.1 at ss_cold, 5.9 at ff_hot),
where the Miller loop sets the margin} 640 100 0 0 0.2 0.2 {}
T {PB reference, 1 uA from one NB unit} 340 380 0 0 0.2 0.2 {}
T {power-on guard: the L 80 chain gated by NB pulls D up
while NB is dead and gives under 0.3 uA once it is up,
against 1 uA in MGN at every corner and supply. DB follows, and MGU and MGV hold
V1 and VG at VIN, so that the pass device stays off and
the loop starts from that state once the bias is up.
CGU lifts D with VIN on a fast ramp, before the
chain can
MGN2 1/1 holds DB low while D is high. Once D falls,
MGP5, a weak 0.42/8 source on PB, charges CDB (0.3 pF),
so the guard lets go 10 to 13 us after NB is up:
a 10 us supply ramp is over by then, and the loop does not
have to track it with Cm and Cq on V1. MGU 2/1 and MGV 4/0.5
only need to win against stage 1's and stage 2's bias
currents while NB is dead, so they are small to keep V1's
and VG's capacitance low} 840 560 0 0 0.2 0.2 {}
C {iopin.sym} -160 -140 0 0 {name=p1 lab=VIN}
C {iopin.sym} -160 -110 0 0 {name=p2 lab=VSS}
C {ipin.sym} -160 -80 0 0 {name=p3 lab=V1}
C {opin.sym} -160 -50 0 0 {name=p4 lab=VG}
C {ipin.sym} -160 -20 0 0 {name=p5 lab=NB}
C {opin.sym} -160 10 0 0 {name=p6 lab=PB}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=M7 L=1 W=60 nf=3 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VIN}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=V1}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=N8}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 240 0 0 {name=M8 L=1 W=25 nf=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l5 lab=N8}
C {lab_pin.sym} -20 240 0 0 {name=l6 lab=N8}
C {lab_pin.sym} 20 270 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 240 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 240 0 0 {name=M9 L=1 W=100 nf=4 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 210 0 1 {name=l9 lab=VG}
C {lab_pin.sym} 280 240 0 0 {name=l10 lab=N8}
C {lab_pin.sym} 320 270 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 320 240 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 0 0 0 {name=M10 L=0.5 W=80 nf=8 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l13 lab=VIN}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=VG}
C {lab_pin.sym} 620 30 0 1 {name=l15 lab=VG}
C {lab_pin.sym} 620 0 0 1 {name=l16 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 140 0 0 {name=MFIX L=4 W=80 nf=4 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 110 0 1 {name=l17 lab=VIN}
C {lab_pin.sym} 580 140 0 0 {name=l18 lab=PB}
C {lab_pin.sym} 620 170 0 1 {name=l19 lab=VG}
C {lab_pin.sym} 620 140 0 1 {name=l20 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 360 0 0 {name=MPB L=4 W=8 nf=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 330 0 1 {name=l21 lab=VIN}
C {lab_pin.sym} 280 360 0 0 {name=l22 lab=PB}
C {lab_pin.sym} 320 390 0 1 {name=l23 lab=PB}
C {lab_pin.sym} 320 360 0 1 {name=l24 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 480 0 0 {name=MNB L=4 W=2 nf=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 450 0 1 {name=l25 lab=PB}
C {lab_pin.sym} 280 480 0 0 {name=l26 lab=NB}
C {lab_pin.sym} 320 510 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 320 480 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 240 0 0 {name=MGP1 L=20 W=0.42 nf=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 210 0 1 {name=l29 lab=VIN}
C {lab_pin.sym} 780 240 0 0 {name=l30 lab=NB}
C {lab_pin.sym} 820 270 0 1 {name=l31 lab=GP}
C {lab_pin.sym} 820 240 0 1 {name=l32 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 360 0 0 {name=MGP2 L=20 W=0.42 nf=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 330 0 1 {name=l33 lab=GP}
C {lab_pin.sym} 780 360 0 0 {name=l34 lab=NB}
C {lab_pin.sym} 820 390 0 1 {name=l35 lab=GP2}
C {lab_pin.sym} 820 360 0 1 {name=l36 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 660 240 0 0 {name=MGP3 L=20 W=0.42 nf=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 680 210 0 1 {name=l57 lab=GP2}
C {lab_pin.sym} 640 240 0 0 {name=l58 lab=NB}
C {lab_pin.sym} 680 270 0 1 {name=l59 lab=GP3}
C {lab_pin.sym} 680 240 0 1 {name=l60 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 660 360 0 0 {name=MGP4 L=20 W=0.42 nf=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 680 330 0 1 {name=l61 lab=GP3}
C {lab_pin.sym} 640 360 0 0 {name=l62 lab=NB}
C {lab_pin.sym} 680 390 0 1 {name=l63 lab=D}
C {lab_pin.sym} 680 360 0 1 {name=l64 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 480 0 0 {name=MGN L=4 W=2 nf=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 450 0 1 {name=l37 lab=D}
C {lab_pin.sym} 780 480 0 0 {name=l38 lab=NB}
C {lab_pin.sym} 820 510 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 820 480 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 480 0 0 {name=MGN2 L=1 W=2 nf=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 450 0 1 {name=l41 lab=DB}
C {lab_pin.sym} 980 480 0 0 {name=l42 lab=D}
C {lab_pin.sym} 1020 510 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1020 480 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 360 0 0 {name=MGP5 L=8 W=0.42 nf=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 330 0 1 {name=l45 lab=VIN}
C {lab_pin.sym} 980 360 0 0 {name=l46 lab=PB}
C {lab_pin.sym} 1020 390 0 1 {name=l47 lab=DB}
C {lab_pin.sym} 1020 360 0 1 {name=l48 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 240 0 0 {name=MGU L=1 W=2 nf=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 210 0 1 {name=l49 lab=VIN}
C {lab_pin.sym} 1180 240 0 0 {name=l50 lab=DB}
C {lab_pin.sym} 1220 270 0 1 {name=l51 lab=V1}
C {lab_pin.sym} 1220 240 0 1 {name=l52 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 360 0 0 {name=MGV L=0.5 W=4 nf=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 330 0 1 {name=l53 lab=VIN}
C {lab_pin.sym} 1180 360 0 0 {name=l54 lab=DB}
C {lab_pin.sym} 1220 390 0 1 {name=l55 lab=VG}
C {lab_pin.sym} 1220 360 0 1 {name=l56 lab=VIN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 480 0 0 {name=CGU model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 520 450 0 1 {name=l65 lab=VIN}
C {lab_pin.sym} 520 510 0 1 {name=l66 lab=D}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 480 0 0 {name=CDB model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {lab_pin.sym} 1100 450 0 1 {name=l67 lab=DB}
C {lab_pin.sym} 1100 510 0 1 {name=l68 lab=VSS}
