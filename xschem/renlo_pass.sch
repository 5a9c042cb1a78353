v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Renlo pass device} -200 -200 0 0 0.5 0.5 {}
T {100 fingers of 10/0.5; W 1000 holds 10 mA at 2.3 V, ss and -40 C,
and halves the gate capacitance of a 2000 um device, raising VG's pole} 40 -40 0 0 0.2 0.2 {}
C {iopin.sym} -160 -140 0 0 {name=p1 lab=VIN}
C {ipin.sym} -160 -110 0 0 {name=p2 lab=VG}
C {iopin.sym} -160 -80 0 0 {name=p3 lab=VOUT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MP L=0.5 W=1000 nf=100 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VIN}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=VG}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VOUT}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VIN}
