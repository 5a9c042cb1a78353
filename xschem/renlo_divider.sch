v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Renlo feedback divider} -300 -620 0 0 0.5 0.5 {}
T {Ports} -300 -520 0 0 0.3 0.3 {}
C {devices/ipin.sym} -260 -440 0 0 {name=p1 lab=VSNS}
C {devices/opin.sym} -240 -400 0 0 {name=p2 lab=FB}
C {devices/iopin.sym} -260 -360 0 0 {name=p3 lab=VSS}
T {Upper six units} 0 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 -400 0 0 {name=R1
W=1.41
L=172.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -430 0 0 {name=l1 sig_type=std_logic lab=VSNS}
C {devices/lab_pin.sym} 0 -370 0 0 {name=l2 sig_type=std_logic lab=TAP1}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 -400 0 0 {name=R2
W=1.41
L=172.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 -430 0 0 {name=l4 sig_type=std_logic lab=TAP1}
C {devices/lab_pin.sym} 300 -370 0 0 {name=l5 sig_type=std_logic lab=TAP2}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 -400 0 0 {name=R3
W=1.41
L=172.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 600 -430 0 0 {name=l7 sig_type=std_logic lab=TAP2}
C {devices/lab_pin.sym} 600 -370 0 0 {name=l8 sig_type=std_logic lab=TAP3}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 -220 0 0 {name=R4
W=1.41
L=172.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -250 0 0 {name=l10 sig_type=std_logic lab=TAP3}
C {devices/lab_pin.sym} 0 -190 0 0 {name=l11 sig_type=std_logic lab=TAP4}
C {devices/lab_pin.sym} -20 -220 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 -220 0 0 {name=R5
W=1.41
L=172.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 -250 0 0 {name=l13 sig_type=std_logic lab=TAP4}
C {devices/lab_pin.sym} 300 -190 0 0 {name=l14 sig_type=std_logic lab=TAP5}
C {devices/lab_pin.sym} 280 -220 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 -220 0 0 {name=R6
W=1.41
L=172.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 600 -250 0 0 {name=l16 sig_type=std_logic lab=TAP5}
C {devices/lab_pin.sym} 600 -190 0 0 {name=l17 sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} 580 -220 0 0 {name=l18 sig_type=std_logic lab=VSS}
T {Lower three units} 0 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 20 0 0 {name=R7
W=1.41
L=172.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -10 0 0 {name=l19 sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} 0 50 0 0 {name=l20 sig_type=std_logic lab=TAP6}
C {devices/lab_pin.sym} -20 20 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 20 0 0 {name=R8
W=1.41
L=172.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 -10 0 0 {name=l22 sig_type=std_logic lab=TAP6}
C {devices/lab_pin.sym} 300 50 0 0 {name=l23 sig_type=std_logic lab=TAP7}
C {devices/lab_pin.sym} 280 20 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 20 0 0 {name=R9
W=1.41
L=172.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 600 -10 0 0 {name=l25 sig_type=std_logic lab=TAP7}
C {devices/lab_pin.sym} 600 50 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 580 20 0 0 {name=l27 sig_type=std_logic lab=VSS}
T {R1 to R9 are equal units, so FB is VSNS / 3 at every corner and temperature.
Each unit is 1.41 um wide and 172.5 um long, 40.0 kohm at tt, 360 kohm in all.
The kit's res_high_po is a 325 ohm/sq body plus a contact head of about 220 ohm,
and a tt simulation of one unit gives 40.01 kohm. The 1.41 um width keeps
the 3-sigma ratio error near 0.2 %, where 0.35 um units would give about 0.8 %.
Dummies at both ends belong to the layout.} 0 140 0 0 0.25 0.25 {}
