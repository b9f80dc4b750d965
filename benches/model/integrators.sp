model integrators: C1, and R2, Rz2 and C2 of the second integrator, from small-signal currents
* Each cell's pins are held at their common modes, rst_int low; one pin gets a 1 V AC source and
* the currents into the others are read.
vdd vdd 0 {vdd}
vrst rst 0 0

* first integrator: C1 from VGp to out1n at 100 kHz
vgp vgp 0 dc 0.6 ac 1
vgn vgn 0 0.6
vo1p o1p 0 {0.55*vdd}
vo1n o1n 0 {0.55*vdd}
xc1 vgp vgn o1p o1n rst vdd 0 cint1

* second integrator: R2 from out1p, Rz2 + 1/sC2 to out2n, both seen from VG2p at 1 kHz
vr1p r1p 0 {0.55*vdd}
vr1n r1n 0 {0.55*vdd}
vg2p g2p 0 dc {0.55*vdd} ac 1
vg2n g2n 0 {0.55*vdd}
vo2p o2p 0 {0.5*vdd}
vo2n o2n 0 {0.5*vdd}
xr2 r1p r1n g2p g2n o2p o2n rst vdd 0 rcint2

.control
set num_threads=1
op
ac lin 1 100k 100k
let c1 = abs(imag(i(vo1n)))/(2*pi*100k)
ac lin 1 1k 1k
let r2 = 1/abs(real(i(vr1p)))
let zc = 1/i(vo2n)
let rz2 = real(zc)
let c2 = -1/(2*pi*1k*imag(zc))
let c1 = ac1.c1
print c1 r2 rz2 c2
.endc
.end
