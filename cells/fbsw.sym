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
L 4 -100 130 100 130 {}
L 4 -100 -10 -100 130 {}
L 4 100 -10 100 130 {}
B 5 117.5 7.5 122.5 12.5 {name=A dir=inout}
L 7 120 10 100 10 {}
T {A} 95 4 0 1 0.2 0.2 {}
B 5 117.5 27.5 122.5 32.5 {name=B dir=inout}
L 7 120 30 100 30 {}
T {B} 95 24 0 1 0.2 0.2 {}
B 5 117.5 47.5 122.5 52.5 {name=VGp dir=inout}
L 7 120 50 100 50 {}
T {VGp} 95 44 0 1 0.2 0.2 {}
B 5 117.5 67.5 122.5 72.5 {name=VGn dir=inout}
L 7 120 70 100 70 {}
T {VGn} 95 64 0 1 0.2 0.2 {}
B 5 -122.5 7.5 -117.5 12.5 {name=fb dir=in}
L 7 -120 10 -100 10 {}
T {fb} -95 4 0 0 0.2 0.2 {}
B 5 -122.5 27.5 -117.5 32.5 {name=fb_n dir=in}
L 7 -120 30 -100 30 {}
T {fb_n} -95 24 0 0 0.2 0.2 {}
B 5 117.5 87.5 122.5 92.5 {name=VDD dir=inout}
L 7 120 90 100 90 {}
T {VDD} 95 84 0 1 0.2 0.2 {}
B 5 117.5 107.5 122.5 112.5 {name=VSS dir=inout}
L 7 120 110 100 110 {}
T {VSS} 95 104 0 1 0.2 0.2 {}
T {@symname} 0 50.0 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 -30 0 0 0.2 0.2 {hcenter=true}
