v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Renlo stage 1} -200 -200 0 0 0.5 0.5 {}
T {mirror, L 4 for matching, 2.5 uA each} 440 -20 0 0 0.2 0.2 {}
T {no cascode: the native M2's output resistance sets
stage 1 gain, and V1 may sit a full Vsg under VIN} 440 100 0 0 0.2 0.2 {}
T {native pair, L 2 keeps DIBL offset under 2 mV,
W 20 in weak inversion, gm about 70 uS at 2.5 uA} 440 280 0 0 0.2 0.2 {}
T {tail 5 uA, five NB units; sets gm1 and so
the main loop zero that PSRR at 10 kHz rests on} 240 440 0 0 0.2 0.2 {}
C {iopin.sym} -160 -140 0 0 {name=p1 lab=VIN}
C {iopin.sym} -160 -110 0 0 {name=p2 lab=VSS}
C {ipin.sym} -160 -80 0 0 {name=p3 lab=REF}
C {ipin.sym} -160 -50 0 0 {name=p4 lab=FB}
C {opin.sym} -160 -20 0 0 {name=p5 lab=V1}
C {ipin.sym} -160 10 0 0 {name=p6 lab=NB}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=M3 L=4 W=8 nf=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VIN}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=X}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=X}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 0 0 0 {name=M4 L=4 W=8 nf=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=VIN}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=X}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=V1}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=VIN}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 0 300 0 0 {name=M1 L=2 W=20 nf=2 model=nfet_05v0_nvt spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l17 lab=X}
C {lab_pin.sym} -20 300 0 0 {name=l18 lab=FB}
C {lab_pin.sym} 20 330 0 1 {name=l19 lab=TAIL}
C {lab_pin.sym} 20 300 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 300 300 0 0 {name=M2 L=2 W=20 nf=2 model=nfet_05v0_nvt spiceprefix=X}
C {lab_pin.sym} 320 270 0 1 {name=l21 lab=V1}
C {lab_pin.sym} 280 300 0 0 {name=l22 lab=REF}
C {lab_pin.sym} 320 330 0 1 {name=l23 lab=TAIL}
C {lab_pin.sym} 320 300 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 150 450 0 0 {name=MT L=4 W=10 nf=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 170 420 0 1 {name=l25 lab=TAIL}
C {lab_pin.sym} 130 450 0 0 {name=l26 lab=NB}
C {lab_pin.sym} 170 480 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 170 450 0 1 {name=l28 lab=VSS}
