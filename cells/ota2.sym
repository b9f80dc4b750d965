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
L 4 -100 110 100 110 {}
L 4 -100 -10 -100 110 {}
L 4 100 -10 100 110 {}
B 5 -122.5 7.5 -117.5 12.5 {name=VG2p dir=in}
L 7 -120 10 -100 10 {}
T {VG2p} -95 4 0 0 0.2 0.2 {}
B 5 -122.5 27.5 -117.5 32.5 {name=VG2n dir=in}
L 7 -120 30 -100 30 {}
T {VG2n} -95 24 0 0 0.2 0.2 {}
B 5 117.5 7.5 122.5 12.5 {name=out2p dir=out}
L 7 120 10 100 10 {}
T {out2p} 95 4 0 1 0.2 0.2 {}
B 5 117.5 27.5 122.5 32.5 {name=out2n dir=out}
L 7 120 30 100 30 {}
T {out2n} 95 24 0 1 0.2 0.2 {}
B 5 -122.5 47.5 -117.5 52.5 {name=vcm2 dir=in}
L 7 -120 50 -100 50 {}
T {vcm2} -95 44 0 0 0.2 0.2 {}
B 5 117.5 47.5 122.5 52.5 {name=ib2 dir=inout}
L 7 120 50 100 50 {}
T {ib2} 95 44 0 1 0.2 0.2 {}
B 5 117.5 67.5 122.5 72.5 {name=VDD dir=inout}
L 7 120 70 100 70 {}
T {VDD} 95 64 0 1 0.2 0.2 {}
B 5 117.5 87.5 122.5 92.5 {name=VSS dir=inout}
L 7 120 90 100 90 {}
T {VSS} 95 84 0 1 0.2 0.2 {}
T {@symname} 0 40.0 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 -30 0 0 0.2 0.2 {hcenter=true}
