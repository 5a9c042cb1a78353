v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
comm="The top level is SPICE, so the symbol brings in spice/renlo.spice and has no schematic to descend into.
The deck must also include the block netlists in build/netlist (renlo_bias, renlo_core, renlo_pass
and renlo_divider), which make netlists writes."
spice_sym_def="tcleval(.include [file normalize [file dirname [abs_sym_path renlo.sym]]/../spice/renlo.spice])"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 7 0 -80 0 -60 {}
L 7 0 60 0 80 {}
L 7 -100 0 -80 0 {}
L 7 80 -20 100 -20 {}
L 7 80 20 100 20 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VIN dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=VREF dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=VOUT dir=out}
B 5 97.5 17.5 102.5 22.5 {name=VSNS dir=in}
T {VIN} 5 -57.5 0 0 0.2 0.2 {}
T {VSS} 5 37.5 0 0 0.2 0.2 {}
T {VREF} -75 -7.5 0 0 0.2 0.2 {}
T {VOUT} 75 -27.5 0 1 0.2 0.2 {}
T {VSNS} 75 12.5 0 1 0.2 0.2 {}
T {@symname} -25 -35 0 0 0.25 0.25 {}
T {@name} 85 -80 0 0 0.2 0.2 {}
