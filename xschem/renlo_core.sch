v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Renlo compensation core} -200 -300 0 0 0.5 0.5 {}
T {the unit drawn in Magic: both gain stages, Cm, Cq, R_AZC and the sense branch} -200 -250 0 0 0.25 0.25 {}
C {iopin.sym} -300 -140 0 0 {name=p1 lab=VIN}
C {iopin.sym} -300 -110 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -80 0 0 {name=p3 lab=REF}
C {ipin.sym} -300 -50 0 0 {name=p4 lab=FB}
C {iopin.sym} -300 -20 0 0 {name=p5 lab=VSNS}
C {opin.sym} -300 10 0 0 {name=p6 lab=VG}
C {ipin.sym} -300 40 0 0 {name=p7 lab=NB}
C {renlo_ota.sym} 0 0 0 0 {name=xota}
C {lab_pin.sym} 0 -90 0 1 {name=l1 lab=VIN}
C {lab_pin.sym} 0 90 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} -80 -40 0 0 {name=l3 lab=REF}
C {lab_pin.sym} -80 -10 0 0 {name=l4 lab=FB}
C {lab_pin.sym} 80 0 0 1 {name=l5 lab=V1}
C {lab_pin.sym} -80 40 0 0 {name=l6 lab=NB}
C {renlo_gain2.sym} 400 0 0 0 {name=xgain2}
C {lab_pin.sym} 400 -90 0 1 {name=l8 lab=VIN}
C {lab_pin.sym} 400 90 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} 320 0 0 0 {name=l10 lab=V1}
C {lab_pin.sym} 480 0 0 1 {name=l11 lab=VG}
C {lab_pin.sym} 320 60 0 0 {name=l12 lab=NB}
C {lab_pin.sym} 480 60 0 1 {name=l13 lab=PB}
C {renlo_comp.sym} 800 0 0 0 {name=xcomp}
C {lab_pin.sym} 800 -90 0 1 {name=l14 lab=VIN}
C {lab_pin.sym} 800 90 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 880 -40 0 1 {name=l16 lab=VSNS}
C {lab_pin.sym} 720 -40 0 0 {name=l17 lab=V1}
C {lab_pin.sym} 880 0 0 1 {name=l18 lab=VG}
C {lab_pin.sym} 720 40 0 0 {name=l19 lab=NB}
C {lab_pin.sym} 720 70 0 0 {name=l20 lab=PB}
