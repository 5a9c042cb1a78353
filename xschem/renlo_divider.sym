v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 7 0 -80 0 -60 {}
L 7 60 0 80 0 {}
L 7 0 60 0 80 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VSNS dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=FB dir=out}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {VSNS} 5 -57.5 0 0 0.2 0.2 {}
T {FB} 55 -7.5 0 1 0.2 0.2 {}
T {VSS} 5 37.5 0 0 0.2 0.2 {}
T {@symname} -55 -10 0 0 0.25 0.25 {}
T {@name} 65 -80 0 0 0.2 0.2 {}
