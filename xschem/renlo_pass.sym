v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 60 -50 60 50 {}
L 4 60 50 -60 50 {}
L 4 -60 50 -60 -50 {}
B 5 -2.5 -52.5 2.5 -47.5 {name=VIN dir=inout}
B 5 -62.5 -2.5 -57.5 2.5 {name=VG dir=in}
B 5 -2.5 47.5 2.5 52.5 {name=VOUT dir=inout}
T {@symname} -40 -20 0 0 0.25 0.25 {}
T {@name} -40 10 0 0 0.2 0.2 {}
