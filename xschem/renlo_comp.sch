v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Renlo compensation and R_AZC control} -200 -260 0 0 0.5 0.5 {}
T {Cm 4.5 pF, top plate on quiet V1 and bottom plate on
VSNS; with gm1 it sets the main loop zero near 0.85 MHz} -40 -200 0 0 0.2 0.2 {}
T {Cq 4.5 pF (four units of Cm's size, one array) and R_AZC
from V1 to quiet VSS form a lead at 1/(R_AZC Cq) that damps
the light-load pair; 4.5 pF rather than 2 pF gives 56 deg at
ff_hot and 50 uA in place of 50} 520 -200 0 0 0.2 0.2 {}
T {R_AZC 5/1, body on its source so that it matches MR;
46 to 87 kohm at 50 uA where it conducts,
open at 2.3 V when cold or typical, where V1 sits a PMOS
Vsg too low for it} 560 40 0 0 0.2 0.2 {}
T {M_SEN, one 1 um finger at the pass device's L; its drain
sits near 0.7 V, not at VOUT, so it carries 1/130 to 1/145
of the pass current at 50 uA and 1/725 to 1/780 at 10 mA} -40 160 0 0 0.2 0.2 {}
T {MSD and MSM 4/2, a 1:1 copy subtracted from I0; L 2
keeps them clear of the short-channel bins} 240 280 0 0 0.2 0.2 {}
T {I0 1.25 uA from PB (10/4), used up by the sensed copy
near 0.2 mA, so that R_AZC is open at 1 mA even at 105 C,
where Cq on V1 would cost PSRR; MAD and MAM 2/4 are NB-unit
devices, so A mirrors I0 less the copy into GR} 540 160 0 0 0.2 0.2 {}
T {MLV copies M7 at its light-load density, so SR
sits at V1's level there and above it at heavy load} 860 160 0 0 0.2 0.2 {}
T {MR replica, same W/L (5/1) and body as R_AZC} 860 300 0 0 0.2 0.2 {}
T {floor 0.1 uA, never subtracted} 860 440 0 0 0.2 0.2 {}
T {gate filter near 0.3 MHz, well under
the loop's crossover} 1200 300 0 0 0.2 0.2 {}
C {iopin.sym} -160 -140 0 0 {name=p1 lab=VIN}
C {iopin.sym} -160 -110 0 0 {name=p2 lab=VSS}
C {iopin.sym} -160 -80 0 0 {name=p3 lab=VSNS}
C {iopin.sym} -160 -50 0 0 {name=p4 lab=V1}
C {ipin.sym} -160 -20 0 0 {name=p5 lab=VG}
C {ipin.sym} -160 10 0 0 {name=p6 lab=NB}
C {ipin.sym} -160 40 0 0 {name=p7 lab=PB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -120 0 0 {name=CM1 model=cap_mim_m3_1 W=25 L=22.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -150 0 1 {name=l1 lab=V1}
C {lab_pin.sym} 0 -90 0 1 {name=l2 lab=VSNS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 -120 0 0 {name=CM2 model=cap_mim_m3_1 W=25 L=22.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 -150 0 1 {name=l3 lab=V1}
C {lab_pin.sym} 100 -90 0 1 {name=l4 lab=VSNS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -120 0 0 {name=CM3 model=cap_mim_m3_1 W=25 L=22.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 -150 0 1 {name=l5 lab=V1}
C {lab_pin.sym} 200 -90 0 1 {name=l6 lab=VSNS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -120 0 0 {name=CM4 model=cap_mim_m3_1 W=25 L=22.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 -150 0 1 {name=l7 lab=V1}
C {lab_pin.sym} 300 -90 0 1 {name=l8 lab=VSNS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -120 0 0 {name=CQ1 model=cap_mim_m3_1 W=25 L=22.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -150 0 1 {name=l9 lab=CQ}
C {lab_pin.sym} 600 -90 0 1 {name=l10 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -120 0 0 {name=CQ2 model=cap_mim_m3_1 W=25 L=22.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 -150 0 1 {name=l11 lab=CQ}
C {lab_pin.sym} 700 -90 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -120 0 0 {name=CQ3 model=cap_mim_m3_1 W=25 L=22.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 -150 0 1 {name=l70 lab=CQ}
C {lab_pin.sym} 800 -90 0 1 {name=l71 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -120 0 0 {name=CQ4 model=cap_mim_m3_1 W=25 L=22.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 -150 0 1 {name=l72 lab=CQ}
C {lab_pin.sym} 900 -90 0 1 {name=l73 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 20 0 0 {name=MRAZC L=1 W=5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 -10 0 1 {name=l13 lab=V1}
C {lab_pin.sym} 580 20 0 0 {name=l14 lab=GF}
C {lab_pin.sym} 620 50 0 1 {name=l15 lab=CQ}
C {lab_pin.sym} 620 20 0 1 {name=l16 lab=V1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 200 0 0 {name=MSEN L=0.5 W=1 nf=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l17 lab=VIN}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=VG}
C {lab_pin.sym} 20 230 0 1 {name=l19 lab=SEN}
C {lab_pin.sym} 20 200 0 1 {name=l20 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 340 0 0 {name=MSD L=2 W=4 nf=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 310 0 1 {name=l21 lab=SEN}
C {lab_pin.sym} -20 340 0 0 {name=l22 lab=SEN}
C {lab_pin.sym} 20 370 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 20 340 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 340 0 0 {name=MSM L=2 W=4 nf=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 310 0 1 {name=l25 lab=A}
C {lab_pin.sym} 280 340 0 0 {name=l26 lab=SEN}
C {lab_pin.sym} 320 370 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 320 340 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 200 0 0 {name=MI0 L=4 W=10 nf=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 520 170 0 1 {name=l29 lab=VIN}
C {lab_pin.sym} 480 200 0 0 {name=l30 lab=PB}
C {lab_pin.sym} 520 230 0 1 {name=l31 lab=A}
C {lab_pin.sym} 520 200 0 1 {name=l32 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 340 0 0 {name=MAD L=4 W=2 nf=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 520 310 0 1 {name=l33 lab=A}
C {lab_pin.sym} 480 340 0 0 {name=l34 lab=A}
C {lab_pin.sym} 520 370 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 520 340 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 340 0 0 {name=MAM L=4 W=2 nf=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 720 310 0 1 {name=l37 lab=GR}
C {lab_pin.sym} 680 340 0 0 {name=l38 lab=A}
C {lab_pin.sym} 720 370 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 720 340 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 200 0 0 {name=MLV L=1 W=15 nf=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l41 lab=VIN}
C {lab_pin.sym} 780 200 0 0 {name=l42 lab=SR}
C {lab_pin.sym} 820 230 0 1 {name=l43 lab=SR}
C {lab_pin.sym} 820 200 0 1 {name=l44 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 300 0 0 {name=MR L=1 W=5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l45 lab=SR}
C {lab_pin.sym} 780 300 0 0 {name=l46 lab=GR}
C {lab_pin.sym} 820 330 0 1 {name=l47 lab=GR}
C {lab_pin.sym} 820 300 0 1 {name=l48 lab=SR}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 440 0 0 {name=MFL L=20 W=1 nf=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 410 0 1 {name=l49 lab=GR}
C {lab_pin.sym} 780 440 0 0 {name=l50 lab=NB}
C {lab_pin.sym} 820 470 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 820 440 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1100 300 0 0 {name=RF W=0.35 L=300 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1100 270 0 1 {name=l53 lab=GR}
C {lab_pin.sym} 1100 330 0 1 {name=l54 lab=GF}
C {lab_pin.sym} 1080 300 0 0 {name=l55 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 440 0 0 {name=CF model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1100 410 0 1 {name=l56 lab=GF}
C {lab_pin.sym} 1100 470 0 1 {name=l57 lab=VSS}
T {GR clamp: MCL sources current into GR when the
MLV-MR stack runs out of headroom (2.3 V, cold or typical),
so that MAM and MFL stay saturated; R_AZC is open then.
MCLD 0.5/4 sets the clamp at 0.35 V to 0.45 V} 1400 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 0 0 0 {name=MCLP L=4 W=2 nf=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l58 lab=VIN}
C {lab_pin.sym} 1380 0 0 0 {name=l59 lab=PB}
C {lab_pin.sym} 1420 30 0 1 {name=l60 lab=VC}
C {lab_pin.sym} 1420 0 0 1 {name=l61 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 120 0 0 {name=MCLD L=4 W=0.5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 90 0 1 {name=l62 lab=VC}
C {lab_pin.sym} 1380 120 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 1420 150 0 1 {name=l64 lab=VSS}
C {lab_pin.sym} 1420 120 0 1 {name=l65 lab=VC}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 120 0 0 {name=MCL L=2 W=8 nf=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 90 0 1 {name=l66 lab=VIN}
C {lab_pin.sym} 1580 120 0 0 {name=l67 lab=VC}
C {lab_pin.sym} 1620 150 0 1 {name=l68 lab=GR}
C {lab_pin.sym} 1620 120 0 1 {name=l69 lab=VSS}
