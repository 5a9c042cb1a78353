v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Renlo bias} -500 -1800 0 0 0.6 0.6 {}
T {Ports} -500 -1620 0 0 0.3 0.3 {}
C {devices/iopin.sym} -480 -1540 0 0 {name=p1 lab=VIN}
C {devices/iopin.sym} -480 -1500 0 0 {name=p2 lab=VSS}
C {devices/opin.sym} -460 -1460 0 0 {name=p3 lab=NB}
C {devices/opin.sym} -460 -1420 0 0 {name=p4 lab=PC}
T {PTAT core} 0 -1640 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -1500 0 0 {name=MP1
L=8
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -1530 0 1 {name=l1 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} -20 -1500 0 0 {name=l2 sig_type=std_logic lab=PGATE}
C {devices/lab_pin.sym} 20 -1470 0 1 {name=l3 sig_type=std_logic lab=MIRROR1}
C {devices/lab_pin.sym} 20 -1500 0 1 {name=l4 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 350 -1500 0 0 {name=MP2
L=8
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 370 -1530 0 1 {name=l5 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 330 -1500 0 0 {name=l6 sig_type=std_logic lab=PGATE}
C {devices/lab_pin.sym} 370 -1470 0 1 {name=l7 sig_type=std_logic lab=MIRROR2}
C {devices/lab_pin.sym} 370 -1500 0 1 {name=l8 sig_type=std_logic lab=VIN}
T {MP1 and MP2 are 4/8 at 0.5 uA. PC holds their drains about 0.70 V
below VIN, so they stay saturated and the current moves about 1 %
from 2.3 V to 3.6 V.} 700 -1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -1300 0 0 {name=MC1
L=4
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -1330 0 1 {name=l9 sig_type=std_logic lab=MIRROR1}
C {devices/lab_pin.sym} -20 -1300 0 0 {name=l10 sig_type=std_logic lab=PC}
C {devices/lab_pin.sym} 20 -1270 0 1 {name=l11 sig_type=std_logic lab=NGATE}
C {devices/lab_pin.sym} 20 -1300 0 1 {name=l12 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 350 -1300 0 0 {name=MC2
L=4
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 370 -1330 0 1 {name=l13 sig_type=std_logic lab=MIRROR2}
C {devices/lab_pin.sym} 330 -1300 0 0 {name=l14 sig_type=std_logic lab=PC}
C {devices/lab_pin.sym} 370 -1270 0 1 {name=l15 sig_type=std_logic lab=PGATE}
C {devices/lab_pin.sym} 370 -1300 0 1 {name=l16 sig_type=std_logic lab=VIN}
T {MC1 and MC2 are 8/4, which keeps the gate load on PC small. L = 4 keeps
them clear of the kit's impact-ionisation bins at L = 2. At low current PC
leaves their mirrors little headroom, so MSUC holds PC down during start-up.} 700 -1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -1100 0 0 {name=MB1
L=2
W=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -1130 0 1 {name=l17 sig_type=std_logic lab=NGATE}
C {devices/lab_pin.sym} -20 -1100 0 0 {name=l18 sig_type=std_logic lab=NGATE}
C {devices/lab_pin.sym} 20 -1070 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -1100 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {MB1 is 10/2 at 0.5 uA, in weak inversion, so the loop is a PTAT beta
multiplier with I = n UT ln 8 / R. Its current moves 0.73x to 1.36x over
the corners, because the resistor's rise at ss_cold partly offsets the fall
of UT. A constant-gm loop, I ~ 1 / (mu R^2), would move roughly 0.6x to 1.7x.
At 10/2 NGATE carries a quarter of the gate area of 20/4 and charges that much faster.} 350 -1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -900 0 0 {name=MB2A
L=2
W=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -930 0 1 {name=l21 sig_type=std_logic lab=PGATE}
C {devices/lab_pin.sym} -20 -900 0 0 {name=l22 sig_type=std_logic lab=NGATE}
C {devices/lab_pin.sym} 20 -870 0 1 {name=l23 sig_type=std_logic lab=DEGEN}
C {devices/lab_pin.sym} 20 -900 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 350 -900 0 0 {name=MB2B
L=2
W=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 370 -930 0 1 {name=l25 sig_type=std_logic lab=PGATE}
C {devices/lab_pin.sym} 330 -900 0 0 {name=l26 sig_type=std_logic lab=NGATE}
C {devices/lab_pin.sym} 370 -870 0 1 {name=l27 sig_type=std_logic lab=DEGEN}
C {devices/lab_pin.sym} 370 -900 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 -900 0 0 {name=MB2C
L=2
W=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -930 0 1 {name=l29 sig_type=std_logic lab=PGATE}
C {devices/lab_pin.sym} 680 -900 0 0 {name=l30 sig_type=std_logic lab=NGATE}
C {devices/lab_pin.sym} 720 -870 0 1 {name=l31 sig_type=std_logic lab=DEGEN}
C {devices/lab_pin.sym} 720 -900 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1050 -900 0 0 {name=MB2D
L=2
W=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1070 -930 0 1 {name=l33 sig_type=std_logic lab=PGATE}
C {devices/lab_pin.sym} 1030 -900 0 0 {name=l34 sig_type=std_logic lab=NGATE}
C {devices/lab_pin.sym} 1070 -870 0 1 {name=l35 sig_type=std_logic lab=DEGEN}
C {devices/lab_pin.sym} 1070 -900 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -700 0 0 {name=MB2E
L=2
W=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -730 0 1 {name=l37 sig_type=std_logic lab=PGATE}
C {devices/lab_pin.sym} -20 -700 0 0 {name=l38 sig_type=std_logic lab=NGATE}
C {devices/lab_pin.sym} 20 -670 0 1 {name=l39 sig_type=std_logic lab=DEGEN}
C {devices/lab_pin.sym} 20 -700 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 350 -700 0 0 {name=MB2F
L=2
W=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 370 -730 0 1 {name=l41 sig_type=std_logic lab=PGATE}
C {devices/lab_pin.sym} 330 -700 0 0 {name=l42 sig_type=std_logic lab=NGATE}
C {devices/lab_pin.sym} 370 -670 0 1 {name=l43 sig_type=std_logic lab=DEGEN}
C {devices/lab_pin.sym} 370 -700 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 -700 0 0 {name=MB2G
L=2
W=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -730 0 1 {name=l45 sig_type=std_logic lab=PGATE}
C {devices/lab_pin.sym} 680 -700 0 0 {name=l46 sig_type=std_logic lab=NGATE}
C {devices/lab_pin.sym} 720 -670 0 1 {name=l47 sig_type=std_logic lab=DEGEN}
C {devices/lab_pin.sym} 720 -700 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1050 -700 0 0 {name=MB2H
L=2
W=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1070 -730 0 1 {name=l49 sig_type=std_logic lab=PGATE}
C {devices/lab_pin.sym} 1030 -700 0 0 {name=l50 sig_type=std_logic lab=NGATE}
C {devices/lab_pin.sym} 1070 -670 0 1 {name=l51 sig_type=std_logic lab=DEGEN}
C {devices/lab_pin.sym} 1070 -700 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {MB2A to MB2H are eight copies of MB1, which make
K = 8 with no binning or finger difference.} 1400 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -500 0 0 {name=RB1
W=0.35
L=80
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -530 0 0 {name=l53 sig_type=std_logic lab=DEGEN}
C {devices/lab_pin.sym} 0 -470 0 0 {name=l54 sig_type=std_logic lab=RMID}
C {devices/lab_pin.sym} -20 -500 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 350 -500 0 0 {name=RB2
W=0.35
L=80
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 350 -530 0 0 {name=l56 sig_type=std_logic lab=RMID}
C {devices/lab_pin.sym} 350 -470 0 0 {name=l57 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 330 -500 0 0 {name=l58 sig_type=std_logic lab=VSS}
T {RB1 and RB2, 2 x 80 um at W = 0.35, make 161 kohm and set 0.49 uA.
They share the width of RO1 to RO6, so that the offset on PC
tracks the bias over the corners.} 700 -540 0 0 0.2 0.2 {}
T {NB output} 2200 -1640 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 -1500 0 0 {name=MP3A
L=8
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2220 -1530 0 1 {name=l59 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 2180 -1500 0 0 {name=l60 sig_type=std_logic lab=PGATE}
C {devices/lab_pin.sym} 2220 -1470 0 1 {name=l61 sig_type=std_logic lab=MIRROR3}
C {devices/lab_pin.sym} 2220 -1500 0 1 {name=l62 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2550 -1500 0 0 {name=MP3B
L=8
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2570 -1530 0 1 {name=l63 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 2530 -1500 0 0 {name=l64 sig_type=std_logic lab=PGATE}
C {devices/lab_pin.sym} 2570 -1470 0 1 {name=l65 sig_type=std_logic lab=MIRROR3}
C {devices/lab_pin.sym} 2570 -1500 0 1 {name=l66 sig_type=std_logic lab=VIN}
T {MP3A and MP3B are two copies of MP1 and give 1 uA into MNB.} 2900 -1510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 -1300 0 0 {name=MC3A
L=4
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2220 -1330 0 1 {name=l67 sig_type=std_logic lab=MIRROR3}
C {devices/lab_pin.sym} 2180 -1300 0 0 {name=l68 sig_type=std_logic lab=PC}
C {devices/lab_pin.sym} 2220 -1270 0 1 {name=l69 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 2220 -1300 0 1 {name=l70 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2550 -1300 0 0 {name=MC3B
L=4
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2570 -1330 0 1 {name=l71 sig_type=std_logic lab=MIRROR3}
C {devices/lab_pin.sym} 2530 -1300 0 0 {name=l72 sig_type=std_logic lab=PC}
C {devices/lab_pin.sym} 2570 -1270 0 1 {name=l73 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 2570 -1300 0 1 {name=l74 sig_type=std_logic lab=VIN}
T {MC3A and MC3B are two copies of MC1.} 2900 -1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2200 -1100 0 0 {name=MNB
L=4
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2220 -1130 0 1 {name=l75 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 2180 -1100 0 0 {name=l76 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 2220 -1070 0 1 {name=l77 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2220 -1100 0 1 {name=l78 sig_type=std_logic lab=VSS}
T {MNB is 2/4 at 1 uA, the reference device itself,
so any L = 4 sink on NB carries W/2 uA.} 2550 -1120 0 0 0.2 0.2 {}
T {PC cascode bias} 2200 -1000 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 2200 -900 0 0 {name=RO1
W=0.35
L=196
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2200 -930 0 0 {name=l79 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 2200 -870 0 0 {name=l80 sig_type=std_logic lab=OFFSET1}
C {devices/lab_pin.sym} 2180 -900 0 0 {name=l81 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2450 -900 0 0 {name=RO2
W=0.35
L=196
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2450 -930 0 0 {name=l82 sig_type=std_logic lab=OFFSET1}
C {devices/lab_pin.sym} 2450 -870 0 0 {name=l83 sig_type=std_logic lab=OFFSET2}
C {devices/lab_pin.sym} 2430 -900 0 0 {name=l84 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2700 -900 0 0 {name=RO3
W=0.35
L=196
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2700 -930 0 0 {name=l85 sig_type=std_logic lab=OFFSET2}
C {devices/lab_pin.sym} 2700 -870 0 0 {name=l86 sig_type=std_logic lab=OFFSET3}
C {devices/lab_pin.sym} 2680 -900 0 0 {name=l87 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2950 -900 0 0 {name=RO4
W=0.35
L=196
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2950 -930 0 0 {name=l88 sig_type=std_logic lab=OFFSET3}
C {devices/lab_pin.sym} 2950 -870 0 0 {name=l89 sig_type=std_logic lab=OFFSET4}
C {devices/lab_pin.sym} 2930 -900 0 0 {name=l90 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2200 -700 0 0 {name=RO5
W=0.35
L=196
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2200 -730 0 0 {name=l91 sig_type=std_logic lab=OFFSET4}
C {devices/lab_pin.sym} 2200 -670 0 0 {name=l92 sig_type=std_logic lab=OFFSET5}
C {devices/lab_pin.sym} 2180 -700 0 0 {name=l93 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2450 -700 0 0 {name=RO6
W=0.35
L=196
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2450 -730 0 0 {name=l94 sig_type=std_logic lab=OFFSET5}
C {devices/lab_pin.sym} 2450 -670 0 0 {name=l95 sig_type=std_logic lab=OFFSET}
C {devices/lab_pin.sym} 2430 -700 0 0 {name=l96 sig_type=std_logic lab=VSS}
T {RO1 to RO6, 6 x 196 um at W = 0.35, make 1.18 Mohm and drop about 0.52 V
at 0.44 uA. Eight units left MC2 78 mV from its edge at ff_hot and MNPC1 5 mV
at ff, 105 C and 2.3 V; six keep every mirror and cascode here over 100 mV
clear at every corner and crossing.} 3200 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 -500 0 0 {name=MPC
L=4
W=4.8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2220 -530 0 1 {name=l103 sig_type=std_logic lab=OFFSET}
C {devices/lab_pin.sym} 2180 -500 0 0 {name=l104 sig_type=std_logic lab=PC}
C {devices/lab_pin.sym} 2220 -470 0 1 {name=l105 sig_type=std_logic lab=PC}
C {devices/lab_pin.sym} 2220 -500 0 1 {name=l106 sig_type=std_logic lab=VIN}
T {MPC, 4.8/4, copies the core's 8/4 cascode at a third of its current
density. Its lower Vsg trims the margin at ff_hot more than at ss_cold.} 2550 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2200 -300 0 0 {name=MNPC1
L=4
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2220 -330 0 1 {name=l107 sig_type=std_logic lab=PC}
C {devices/lab_pin.sym} 2180 -300 0 0 {name=l108 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 2220 -270 0 1 {name=l109 sig_type=std_logic lab=SINK}
C {devices/lab_pin.sym} 2220 -300 0 1 {name=l110 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2550 -300 0 0 {name=MNPC2
L=4
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2570 -330 0 1 {name=l111 sig_type=std_logic lab=SINK}
C {devices/lab_pin.sym} 2530 -300 0 0 {name=l112 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 2570 -270 0 1 {name=l113 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2570 -300 0 1 {name=l114 sig_type=std_logic lab=VSS}
T {MNPC1 and MNPC2 are two reference devices in series
and sink 0.44 uA from NB.} 2900 -320 0 0 0.2 0.2 {}
T {Start-up} 0 -340 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -200 0 0 {name=MSP1
L=20
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l143 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l144 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l145 sig_type=std_logic lab=PULLUP1}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l146 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 350 -200 0 0 {name=MSP2
L=20
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 370 -230 0 1 {name=l147 sig_type=std_logic lab=PULLUP1}
C {devices/lab_pin.sym} 330 -200 0 0 {name=l148 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 370 -170 0 1 {name=l149 sig_type=std_logic lab=PULLUP2}
C {devices/lab_pin.sym} 370 -200 0 1 {name=l150 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 -200 0 0 {name=MSP3
L=20
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -230 0 1 {name=l151 sig_type=std_logic lab=PULLUP2}
C {devices/lab_pin.sym} 680 -200 0 0 {name=l152 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 -170 0 1 {name=l153 sig_type=std_logic lab=PULLUP3}
C {devices/lab_pin.sym} 720 -200 0 1 {name=l154 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1050 -200 0 0 {name=MSP4
L=20
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1070 -230 0 1 {name=l155 sig_type=std_logic lab=PULLUP3}
C {devices/lab_pin.sym} 1030 -200 0 0 {name=l156 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1070 -170 0 1 {name=l157 sig_type=std_logic lab=PULLUP4}
C {devices/lab_pin.sym} 1070 -200 0 1 {name=l158 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MSP5
L=20
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l159 sig_type=std_logic lab=PULLUP4}
C {devices/lab_pin.sym} -20 0 0 0 {name=l160 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 30 0 1 {name=l161 sig_type=std_logic lab=PULLUP5}
C {devices/lab_pin.sym} 20 0 0 1 {name=l162 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 350 0 0 0 {name=MSP6
L=20
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 370 -30 0 1 {name=l163 sig_type=std_logic lab=PULLUP5}
C {devices/lab_pin.sym} 330 0 0 0 {name=l164 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 370 30 0 1 {name=l165 sig_type=std_logic lab=PULLUP6}
C {devices/lab_pin.sym} 370 0 0 1 {name=l166 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 0 0 0 {name=MSP7
L=20
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l167 sig_type=std_logic lab=PULLUP6}
C {devices/lab_pin.sym} 680 0 0 0 {name=l168 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 30 0 1 {name=l169 sig_type=std_logic lab=PULLUP7}
C {devices/lab_pin.sym} 720 0 0 1 {name=l170 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1050 0 0 0 {name=MSP8
L=20
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1070 -30 0 1 {name=l171 sig_type=std_logic lab=PULLUP7}
C {devices/lab_pin.sym} 1030 0 0 0 {name=l172 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1070 30 0 1 {name=l173 sig_type=std_logic lab=START}
C {devices/lab_pin.sym} 1070 0 0 1 {name=l174 sig_type=std_logic lab=VIN}
T {MSP1 to MSP8, eight 0.42/20 in series with their gates on VSS, are a weak
pull-up of START. With the bias up they draw 0.19 uA at 3.3 V through MSN.} 1400 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 200 0 0 {name=CSU model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 170 0 1 {name=l175 sig_type=std_logic lab=START}
C {devices/lab_pin.sym} 0 230 0 1 {name=l176 sig_type=std_logic lab=VIN}
T {CSU, 7 x 7 um or about 0.1 pF, couples START to VIN, because the long
pull-up chain alone is too slow for a 10 us supply ramp.} 350 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 400 0 0 {name=MSN
L=2
W=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 20 370 0 1 {name=l177 sig_type=std_logic lab=START}
C {devices/lab_pin.sym} -20 400 0 0 {name=l178 sig_type=std_logic lab=NGATE}
C {devices/lab_pin.sym} 20 430 0 1 {name=l179 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 400 0 1 {name=l180 sig_type=std_logic lab=VSS}
T {MSN, a copy of MB1, takes START down once the core carries more than the
pull-up, about 40 % of its final current at 3.3 V. START then sits under 0.05 V.} 350 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 600 0 0 {name=MSU
L=8
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 20 570 0 1 {name=l181 sig_type=std_logic lab=INJECT}
C {devices/lab_pin.sym} -20 600 0 0 {name=l182 sig_type=std_logic lab=START}
C {devices/lab_pin.sym} 20 630 0 1 {name=l183 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 600 0 1 {name=l184 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 350 600 0 0 {name=MSD
L=4
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 370 570 0 1 {name=l185 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 330 600 0 0 {name=l186 sig_type=std_logic lab=INJECT}
C {devices/lab_pin.sym} 370 630 0 1 {name=l187 sig_type=std_logic lab=INJECT}
C {devices/lab_pin.sym} 370 600 0 1 {name=l188 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 600 0 0 {name=MSM
L=4
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 720 570 0 1 {name=l189 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 680 600 0 0 {name=l190 sig_type=std_logic lab=INJECT}
C {devices/lab_pin.sym} 720 630 0 1 {name=l191 sig_type=std_logic lab=NGATE}
C {devices/lab_pin.sym} 720 600 0 1 {name=l192 sig_type=std_logic lab=VIN}
T {MSU, 0.42/8, draws current through MSD while START is high, and MSM returns
a quarter of it into NGATE. The injection lifts the core itself and fades as MSN
takes START down, so it cannot push NB far past its final value.} 1050 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 800 0 0 {name=MSUC
L=1
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 20 770 0 1 {name=l193 sig_type=std_logic lab=PC}
C {devices/lab_pin.sym} -20 800 0 0 {name=l194 sig_type=std_logic lab=START}
C {devices/lab_pin.sym} 20 830 0 1 {name=l195 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 800 0 1 {name=l196 sig_type=std_logic lab=VSS}
T {MSUC, 2/1, holds PC at VSS while START is high. It is wide so that a START
only partly down still holds PC. Released early, PC starves the mirrors at low
current and the loop then overshoots.} 350 780 0 0 0.2 0.2 {}
