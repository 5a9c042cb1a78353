v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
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
L 7 80 -20 100 -20 {}
L 7 80 20 100 20 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VIN dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=NB dir=out}
B 5 97.5 17.5 102.5 22.5 {name=PC dir=out}
T {VIN} 5 -57.5 0 0 0.2 0.2 {}
T {VSS} 5 37.5 0 0 0.2 0.2 {}
T {NB} 75 -27.5 0 1 0.2 0.2 {}
T {PC} 75 12.5 0 1 0.2 0.2 {}
T {@symname} -75 -10 0 0 0.25 0.25 {}
T {@name} 85 -80 0 0 0.2 0.2 {}
