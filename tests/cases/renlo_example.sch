v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Renlo in a user schematic} -420 -400 0 0 0.5 0.5 {}
T {3.3 V supply through 0.5 ohm, 0.6 V reference through 20 kohm, 300 pF of MIM decoupling, 1 mA load} -420 -350 0 0 0.25 0.25 {}
C {vsource.sym} -400 0 0 0 {name=VSUP value="pwl(0 0 10u 3.3)" savecurrent=false}
C {lab_pin.sym} -400 -30 0 0 {name=l1 lab=SUP}
C {gnd.sym} -400 30 0 0 {name=l2 lab=GND}
C {res.sym} -300 0 0 0 {name=RSUP value=0.5 m=1}
C {lab_pin.sym} -300 -30 0 1 {name=l3 lab=SUP}
C {lab_pin.sym} -300 30 0 1 {name=l4 lab=VIN}
C {vsource.sym} -400 200 0 0 {name=VREFSRC value=0.6 savecurrent=false}
C {lab_pin.sym} -400 170 0 0 {name=l5 lab=REFSRC}
C {gnd.sym} -400 230 0 0 {name=l6 lab=GND}
C {res.sym} -300 200 0 0 {name=RREF value=20k m=1}
C {lab_pin.sym} -300 170 0 1 {name=l7 lab=REFSRC}
C {lab_pin.sym} -300 230 0 1 {name=l8 lab=VREF}
C {renlo.sym} 0 0 0 0 {name=xldo}
C {lab_pin.sym} 0 -80 0 1 {name=l9 lab=VIN}
C {gnd.sym} 0 80 0 0 {name=l10 lab=GND}
C {lab_pin.sym} -100 0 0 0 {name=l11 lab=VREF}
C {lab_pin.sym} 100 -20 0 1 {name=l12 lab=VOUT}
C {lab_pin.sym} 100 20 0 1 {name=l13 lab=VOUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 250 0 0 0 {name=CDEC model=cap_mim_m3_1 W=30 L=30 MF=165 spiceprefix=X}
C {lab_pin.sym} 250 -30 0 0 {name=l14 lab=VOUT}
C {gnd.sym} 250 30 0 0 {name=l15 lab=GND}
C {isource.sym} 400 0 0 0 {name=ILOAD value=1m}
C {lab_pin.sym} 400 -30 0 0 {name=l16 lab=VOUT}
C {gnd.sym} 400 30 0 0 {name=l17 lab=GND}
C {code_shown.sym} -420 -300 0 0 {name=renlo_models only_toplevel=true
value="tcleval(.lib $::SKYWATER_MODELS/sky130.lib.spice tt
.include [file normalize [file dirname [abs_sym_path renlo.sym]]/../build/netlist/renlo_bias.spice]
.include [file normalize [file dirname [abs_sym_path renlo.sym]]/../build/netlist/renlo_core.spice]
.include [file normalize [file dirname [abs_sym_path renlo.sym]]/../build/netlist/renlo_pass.spice]
.include [file normalize [file dirname [abs_sym_path renlo.sym]]/../build/netlist/renlo_divider.spice]
)"}
