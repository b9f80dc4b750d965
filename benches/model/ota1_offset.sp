model ota1_offset: first-integrator OTA, input offset in both chop states
* ota1 in its integrator (the ota1 benches' circuit) with the bench servo holding v1 at 0; the
* offset is the input difference that the servo leaves, with chop at 0 and at 1. Its part that
* flips with chop is removed by chopping; the mean is what chopping leaves.
.param v1set=0 chs=0
.include ../inc/ota1_circuit.spice
.control
set num_threads=1
op
let d0 = v(gp) - v(gn)
let v1a = v(out1p) - v(out1n)
let vd = v(vdd)
alter vchs dc = $&vd
op
let d1 = v(gp) - v(gn)
let v1b = v(out1p) - v(out1n)
let vos1 = (op1.d0 - d1)/2
let vos1_res = (op1.d0 + d1)/2
let v1_mv = 1e3*max(abs(op1.v1a), abs(v1b))
print vos1 vos1_res v1_mv
.endc
.end
