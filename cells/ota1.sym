v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -10 100 -10 {}
L 4 -100 150 100 150 {}
L 4 -100 -10 -100 150 {}
L 4 100 -10 100 150 {}
B 5 117.5 7.5 122.5 12.5 {name=VGp dir=inout}
L 7 120 10 100 10 {}
T {VGp} 95 4 0 1 0.2 0.2 {}
B 5 117.5 27.5 122.5 32.5 {name=VGn dir=inout}
L 7 120 30 100 30 {}
T {VGn} 95 24 0 1 0.2 0.2 {}
B 5 117.5 47.5 122.5 52.5 {name=out1p dir=out}
L 7 120 50 100 50 {}
T {out1p} 95 44 0 1 0.2 0.2 {}
B 5 117.5 67.5 122.5 72.5 {name=out1n dir=out}
L 7 120 70 100 70 {}
T {out1n} 95 64 0 1 0.2 0.2 {}
B 5 -122.5 7.5 -117.5 12.5 {name=chop dir=in}
L 7 -120 10 -100 10 {}
T {chop} -95 4 0 0 0.2 0.2 {}
B 5 -122.5 27.5 -117.5 32.5 {name=vcm1 dir=in}
L 7 -120 30 -100 30 {}
T {vcm1} -95 24 0 0 0.2 0.2 {}
B 5 117.5 87.5 122.5 92.5 {name=ib1 dir=inout}
L 7 120 90 100 90 {}
T {ib1} 95 84 0 1 0.2 0.2 {}
B 5 117.5 107.5 122.5 112.5 {name=VDD dir=inout}
L 7 120 110 100 110 {}
T {VDD} 95 104 0 1 0.2 0.2 {}
B 5 117.5 127.5 122.5 132.5 {name=VSS dir=inout}
L 7 120 130 100 130 {}
T {VSS} 95 124 0 1 0.2 0.2 {}
T {@symname} 0 60.0 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 -30 0 0 0.2 0.2 {hcenter=true}
