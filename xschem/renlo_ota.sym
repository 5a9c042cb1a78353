v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -90 80 -90 {}
L 4 80 -90 80 90 {}
L 4 80 90 -80 90 {}
L 4 -80 90 -80 -90 {}
B 5 -2.5 -92.5 2.5 -87.5 {name=VIN dir=inout}
B 5 -2.5 87.5 2.5 92.5 {name=VSS dir=inout}
B 5 -82.5 -42.5 -77.5 -37.5 {name=REF dir=in}
B 5 -82.5 -12.5 -77.5 -7.5 {name=FB dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=V1 dir=out}
B 5 -82.5 37.5 -77.5 42.5 {name=NB dir=in}
T {@symname} -40 -20 0 0 0.25 0.25 {}
T {@name} -40 20 0 0 0.2 0.2 {}
T {VIN} 5 -85 0 0 0.15 0.15 {}
T {VSS} 5 70 0 0 0.15 0.15 {}
T {REF} -75 -47 0 0 0.15 0.15 {}
T {FB} -75 -17 0 0 0.15 0.15 {}
T {V1} 55 -5 0 0 0.15 0.15 {}
T {NB} -75 33 0 0 0.15 0.15 {}
