# ota1 layout

# Start the cell
puts "ota1: drawing"
cellname create ota1
load ota1
units microns
snap internal

# Define the paint helpers
# Every x passes through mirror, so a half drawn again with sx = -1 lands mirrored on the right.
set sx 1
proc side {p n} { expr {$::sx > 0 ? $p : $n} }
proc mirror {x} { expr {$::sx * $x} }
proc rect {layer x1 y1 x2 y2} {
    set a [mirror $x1]; set b [mirror $x2]
    if {$a > $b} { lassign [list $b $a] a b }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box values $a $y1 $b $y2
    paint $layer
}
proc square {layer x y s} { rect $layer [expr {$x-$s/2.}] [expr {$y-$s/2.}] [expr {$x+$s/2.}] [expr {$y+$s/2.}] }
proc hwire {layer y x1 x2 {w {}}} {
    if {$w eq {}} { set w [expr {$layer eq "m1" ? 0.32 : 0.5}] }
    rect $layer $x1 [expr {$y-$w/2.}] $x2 [expr {$y+$w/2.}]
}
proc vwire {layer x y1 y2 {w 0.26}} { rect $layer [expr {$x-$w/2.}] $y1 [expr {$x+$w/2.}] $y2 }
proc tag {text layer x y} {
    box values [mirror $x] $y [mirror $x] $y
    label $text c $layer
}

# Draw a via with its pads, or a stack of vias
array set via_pads {1 {m1 0.32 via1 0.26 m2 0.32} 2 {m2 0.38 via2 0.28 m3 0.5} 3 {m3 0.5 via3 0.32 m4 0.5}}
proc via {n x y} {
    lassign $::via_pads($n) low low_size cut cut_size high high_size
    square $low $x $y $low_size
    square $high $x $y $high_size
    square $cut $x $y $cut_size
}
proc stack {x y a b} { for {set n $a} {$n < $b} {incr n} { via $n $x $y } }

# Place a kit device by its lower left corner
# The strip, contact and diffusion offsets are those of the generator with guard 0.
proc device {name type w l nf x y {topc 1} {botc 1}} {
    set p [expr {$l + 0.29}]
    if {[string match p* $type]} {
        set W [expr {$nf*$p + 0.65}]; set x0 0.325; set d0 0.5; set gap 0.32; set pb 0.18
    } else {
        set W [expr {$nf*$p + 0.29}]; set x0 0.145; set d0 [expr {$botc ? 0.44 : 0.13}]; set gap 0.275; set pb 0.165
    }
    set left [expr {$::sx > 0 ? $x : -($x + $W)}]
    box values $left $y $left $y
    magic::gencell sky130::sky130_fd_pr__$type $name w $w l $l nf $nf guard 0 topc $topc botc $botc
    set ::G($name) [dict create x $x nf $nf p $p x0 $x0 W $W dbot [expr {$y+$d0}] dtop [expr {$y+$d0+$w}] \
        pt [expr {$y+$d0+$w+$gap}] pb [expr {$y+$pb}]]
}
proc prop {name key} { dict get $::G($name) $key }
proc strip {name i} { expr {[prop $name x] + [prop $name x0] + $i*[prop $name p]} }

# Strap the gate contacts on side t or b
proc strap {name s} {
    hwire m1 [prop $name p$s] [expr {[strip $name 0]-0.115}] [expr {[strip $name [prop $name nf]]+0.115}] 0.23
}

# Lead a source or drain strip to a level
proc lead {name i dir y {drop 0}} {
    set x [strip $name $i]
    set y0 [expr {$dir eq "u" ? [prop $name dtop]-0.16-$drop : [prop $name dbot]+0.16+$drop}]
    via 1 $x $y0
    vwire m2 $x $y0 $y
    via 1 $x $y
}
proc leads {name strips dir y} { foreach i $strips { lead $name $i $dir $y } }

# Lead a gate strap to a level
proc gate {name s x y} {
    set y0 [prop $name p$s]
    via 1 $x $y0
    vwire m2 $x $y0 $y
    via 1 $x $y
}

# Draw a tap ring
# Metal 1 covers only the sides listed, so that tracks cross the other sides in metal 1.
proc ring {tap x1 y1 x2 y2 m1sides} {
    set cont [expr {$tap eq "nsd" ? "nsc" : "psc"}]
    foreach {s a b c d} [list b $x1 $y1 $x2 [expr {$y1+0.41}] t $x1 [expr {$y2-0.41}] $x2 $y2 \
                            l $x1 $y1 [expr {$x1+0.41}] $y2 r [expr {$x2-0.41}] $y1 $x2 $y2] {
        rect $tap $a $b $c $d
        rect li [expr {$a+0.04}] [expr {$b+0.04}] [expr {$c-0.04}] [expr {$d-0.04}]
        rect $cont [expr {$a+0.12}] [expr {$b+0.12}] [expr {$c-0.12}] [expr {$d-0.12}]
        if {[string first $s $m1sides] >= 0} {
            rect m1 [expr {$a+0.06}] [expr {$b+0.06}] [expr {$c-0.06}] [expr {$d-0.06}]
            rect mcon [expr {$a+0.12}] [expr {$b+0.12}] [expr {$c-0.12}] [expr {$d-0.12}]
        }
    }
}

# Set the PMOS row and track levels
# Sources and drains leave each row in metal 2 for the metal 1 tracks between the rows.
set yPB -6.0;  set yPBD -6.6;  set yVDD1 -7.4; set yPLD -8.2
set yPLa -13.5; set yPLb -19.0
set yPLbD -19.25; set yVDD3 -20.0; set yT -20.8; set yUp -21.5; set yUn -22.2
set yPC -27.5; set yAp -28.8; set ycmc -27.32; set ypcas -28.15; set yph2 -29.5; set yph1 -30.2

# Draw the well and VDD rails
rect nwell -26.8 -28.4 26.8 0.3
ring nsd -26.5 -28.1 26.5 0.0 tblr
hwire m1 $yVDD1 -26.2 26.2 0.5
hwire m1 $yVDD3 -26.2 26.2 0.5

# Place the bias row
device MPB  pfet_01v8 4 1 4 -2.905 $yPB
device MPBC pfet_01v8 4 1 1 -6.145 $yPB
device MPBN pfet_01v8 4 1 4 3.905 $yPB
device MPCB pfet_01v8_lvt 1 6 1 -14.285 $yPB
hwire m1 [prop MPB pb] [expr {[strip MPBC 0]-0.115}] [expr {[strip MPBN 4]+0.115}] 0.23
strap MPCB b

# Lead the bias row's sources and drains
foreach {name strips} {MPB {0 2 4} MPBC 0 MPBN {0 2 4} MPCB 0} { leads $name $strips d $yVDD1 }
leads MPB {1 3} d [prop MPB pb]
leads MPBN {1 3} d $yPBD
hwire m1 $yPBD [strip MPBN 1] [strip MPBN 3]
lead MPBC 1 d $yPBD
lead MPCB 1 d $yPBD
via 1 [strip MPCB 1] [prop MPCB pb]

# Take nb, ncas and pcas down in metal 4
stack [strip MPBN 3] $yPBD 1 4
stack [strip MPBC 1] $yPBD 1 4
stack [strip MPCB 1] $yPBD 1 4
tag nb m1 [strip MPBN 3] $yPBD
tag ncas m2 [strip MPBC 1] $yPBD
tag pcas m2 [strip MPCB 1] $yPBD

# Place the tail halves
device MTAILa pfet_01v8 4 1 12 -8.065 $yPLa
device MTAILb pfet_01v8 4 1 12 -8.065 $yPLb
leads MTAILa {0 2 4 6 8 10 12} u $yVDD1
leads MTAILa {1 3 5 7 9 11} u $yPLD
leads MTAILb {0 2 4 6 8 10 12} d $yVDD3
leads MTAILb {1 3 5 7 9 11} d $yPLbD
hwire m1 $yPLD [strip MTAILa 1] [strip MTAILa 11]
hwire m1 $yPLbD [strip MTAILb 1] [strip MTAILb 11]

# Merge the gate straps of PLa and PLb into one ib1 band and link it to the bias row
rect m1 -25.055 [expr {$yPLb+4.705}] 25.055 [expr {$yPLa+0.295}]
foreach x {-0.645 0.645} {
    via 1 $x [prop MPB pb]
    vwire m2 $x [prop MPB pb] [expr {$yPLa-0.25}]
    via 1 $x [expr {$yPLa-0.25}]
}

# Take cs down in metal 4
foreach x {-5.855 5.855} {
    stack $x $yPLD 1 4
    stack $x $yPLbD 1 4
}

# Cross the axis with pcas and cmc
hwire m3 $ypcas -12.165 12.165
via 3 -7.67 $ypcas
hwire m3 $ycmc -17.4 9.87
via 3 -17.4 $ycmc

# Draw the phase tracks
hwire m1 $yph2 -20.15 20.15
hwire m1 $yph1 -21.75 21.75
stack -1.2 $yph1 1 4
stack 1.2 $yph2 1 4
tag ph1 m1 -10 $yph1
tag ph2 m1 -10 $yph2

foreach sx {1 -1} {
    # Place the CMFB load diode
    set name [side MPD1 MPD2]
    device $name pfet_01v8 4 1 2 -19.015 $yPB
    strap $name b
    leads $name {0 2} d $yVDD1
    lead $name 1 d $yPBD
    via 1 [strip $name 1] [prop $name pb]
    stack [strip $name 1] $yPBD 1 4
    tag [side cmc ed] m1 [strip $name 1] $yPBD

    # Place the top sources and loads
    set topf [side MPTFP MPTFN]; set loada [side MPLPa MPLNa]; set loadb [side MPLPb MPLNb]
    device $topf pfet_01v8 4 1 2 -12.795 $yPLa
    device $loada pfet_01v8 4 1 8 -25.265 $yPLa
    device $loadb pfet_01v8 4 1 8 -25.265 $yPLb
    leads $topf {0 2} u $yVDD1
    lead $topf 1 u $yPLD

    # Link Tp down to the chopper row
    hwire m1 $yPLD [strip $topf 1] -9.225
    vwire m2 -9.225 $yPLD $yT
    via 1 -9.225 $yPLD

    # Lead the loads and take out1p down in metal 4
    leads $loada {0 2 4 6 8} u $yVDD1
    leads $loada {1 3 5 7} u $yPLD
    leads $loadb {0 2 4 6 8} d $yVDD3
    leads $loadb {1 3 5 7} d $yPLbD
    hwire m1 $yPLD [strip $loada 1] [strip $loada 7]
    hwire m1 $yPLbD [strip $loadb 1] [strip $loadb 7]
    stack -23.005 $yPLD 1 4
    stack -23.005 $yPLbD 1 4

    # Place the chopper and cascode
    # Each switch is one lvt device of two fingers, sources on the outer strips. The inner
    # switch's drain crosses the axis to the other side's U track.
    set own [side $yUp $yUn]; set other [side $yUn $yUp]
    foreach {base x0} {MCP3 -2.68 MCP1 -5.11} {
        set name [side $base [string map {MCP3 MCP4 MCP1 MCP2} $base]]
        device $name pfet_01v8_lvt 4 0.35 2 $x0 $yPC 0 1
        leads $name {0 2} u $yT
        lead $name 1 u [expr {$base eq "MCP3" ? $other : $own}] 0.45
        strap $name b
    }

    # Feed the chopper gates from the phase tracks
    set inner [side MCP3 MCP4]; set outer [side MCP1 MCP2]
    gate $inner b [expr {[strip $inner 0]+0.32}] $yph1
    gate $outer b [expr {[strip $outer 0]+0.32}] $yph2

    # Place the CMFB-driven top source and the cascode
    set cmsource [side MPTCP MPTCN]; set casc [side MPCP MPCN]
    device $cmsource pfet_01v8 4 1 2 -10.84 $yPC
    device $casc pfet_01v8_lvt 4 0.5 2 -14.07 $yPC
    strap $cmsource b
    strap $casc b
    leads $cmsource {0 2} u $yVDD3
    lead $cmsource 1 u $yT
    leads $casc {0 2} u $own
    lead $casc 1 d $yAp

    # Draw the T, U and Ap tracks
    hwire m1 $yT [strip $cmsource 1] [strip $inner 2]
    hwire m1 $own [strip $casc 0] [expr {-[strip $inner 1]}]
    hwire m1 $yAp -15.465 [strip $casc 1]
    stack -15.465 $yAp 1 4

    # Connect the gates to cmc and pcas
    stack -9.87 [prop $cmsource pb] 1 3
    via 1 -12.165 [prop $casc pb]
    vwire m2 -12.165 [prop $casc pb] $ypcas
    via 2 -12.165 $ypcas
    tag [side Tp Tn] m1 -8 $yT
    tag [side Up Un] m1 -13 $own
    tag [side Ap An] m1 -14 $yAp
}
set sx 1

puts "ota1: PMOS rows placed"

# Set the input pair's levels
# From the cs ring inward: gn, gp, top row (ABBA), Fp, Fn, bottom row (BAAB), gn, gp.
set ygnT -31.4; set ygpT -32.1; set yTop -37.4; set yFp -37.75; set yFn -38.45
set yBot -43.8; set ygnB -44.3; set ygpB -45.0; set ycsT -30.685; set ycsB -45.775

# Draw the well and its cs ring
rect nwell -17.18 -46.16 17.18 -30.3
ring nsd -17.0 -45.98 17.0 -30.48 tb
foreach x {-5.855 5.855} { stack $x $ycsT 1 4 }

# Tie a dummy's gate to a strip
proc tie {name i s} {
    set x [strip $name $i]
    set yp [prop $name p$s]
    set ye [expr {$s eq "t" ? [prop $name dtop]-0.2 : [prop $name dbot]+0.2}]
    set c [expr {[strip $name 0]+0.395}]
    rect m1 [expr {$x-0.115}] $ye [expr {$x+0.115}] $yp
    hwire m1 $yp [expr {min($x-0.115, $c-0.23)}] [expr {max($x+0.115, $c+0.23)}] 0.23
}

# Place both rows with their dummies
# The bottom row sits one finger to the right, so its drain stubs pass between the top row's.
set n 0
foreach {row y s dir far shift} [list top $yTop t u $ycsT 0 bottom $yBot b d $ycsB 0.79] {
    set order [expr {$row eq "top" ? "A B B A" : "B A A B"}]
    foreach x {-15.38 13.94} i {0 1} {
        set name MPX[incr n]
        device $name pfet_01v8_lvt 4 0.5 1 [expr {$x+$shift}] $y
        leads $name {0 1} $dir $far
        tie $name $i $s
    }
    foreach x {-13.94 -6.97 0 6.97} kind $order {
        set name [expr {$kind eq "A" ? "MP1" : "MP2"}]_[incr n]
        device $name pfet_01v8_lvt 4 0.5 8 [expr {$x+$shift}] $y
        strap $name $s
        leads $name {0 2 4 6 8} $dir $far
        set inward [expr {$dir eq "u" ? "d" : "u"}]
        leads $name {1 3 5 7} $inward [expr {$kind eq "A" ? $yFp : $yFn}]
        set yg [expr {$kind eq "A" ? ($row eq "top" ? $ygpT : $ygpB) : ($row eq "top" ? $ygnT : $ygnB)}]
        foreach i {3 5} { gate $name $s [strip $name $i] $yg }
    }
}

# Draw the drain and gate tracks
# Fp leaves on the left and Fn on the right, both down in metal 4.
hwire m1 $yFp -14.66 12.825
hwire m1 $yFn -12.825 14.66
stack -14.66 $yFp 1 4
stack 14.66 $yFn 1 4
hwire m1 $ygpT -20.815 19.215
hwire m1 $ygnT -19.215 20.815
hwire m1 $ygnB -19.215 20.815
hwire m1 $ygpB -20.815 19.215
tag cs m1 0 $ycsT
tag Fp m1 -10 $yFp
tag Fn m1 10 $yFn
tag gp m1 -10 $ygpT
tag gn m1 -10 $ygnT

# Place the input choppers
# Each switch's drain wire joins the gate track above the pair to its twin below the pair.
foreach sx {1 -1} {
    ring psd -22.6 -41.6 -17.6 -34.6 b
    foreach {base x0 yph outer} [list MCI1 -21.4 $yph1 1 MCI3 -19.8 $yph2 0] {
        set name [side $base [string map {MCI1 MCI2 MCI3 MCI4} $base]]
        device $name nfet_01v8_lvt 4 0.15 1 $x0 -40.38 1 0
        hwire m1 [prop $name pt] [expr {$x0-0.51}] [expr {$x0+0.51}] 0.23
        via 1 [expr {$x0-0.35}] [prop $name pt]
        vwire m2 [expr {$x0-0.35}] [prop $name pt] $yph
        via 1 [expr {$x0-0.35}] $yph
        lead $name 0 d -40.7
        set x [strip $name 1]
        set top [expr {$outer ? [side $ygpT $ygnT] : [side $ygnT $ygpT]}]
        set bottom [expr {$outer ? [side $ygpB $ygnB] : [side $ygnB $ygpB]}]
        via 1 $x $top
        vwire m2 $x $top $bottom
        via 1 $x $bottom
        via 1 $x -38.0
    }

    # Join the sources to VGp and the ring to the NMOS ring
    hwire m1 -40.7 -21.4 -19.5
    vwire m2 -22.2 -41.4 -47.0
    via 1 -22.2 -41.4
    via 1 -22.2 -47.0
}
set sx 1
puts "ota1: input pair placed"

# Set the NMOS row and track levels
set yph2b -47.6; set yph1b -48.4; set ySp -49.1; set ySn -49.8
set yN1 -50.15; set yFpN -57.45; set yN2 -57.8; set yVSS7 -65.1; set yL7 -65.8; set yN3 -66.15
set yL8 -75.45; set yL1 -76.15; set yL2 -76.85; set yN4 -77.2; set yVSSr -86.795
set ycmsLane -61.8; set yncasLane -70.5; set ycmcJog -60.0; set ynbJog -64.9

# Draw the ring and middle VSS rail
# The rail has its own tap row, to keep every NMOS within 15 um of a tap (LU.2).
ring psd -32.5 -87.0 32.5 -46.8 tblr
hwire m1 $yVSS7 -32.2 32.2 0.5
rect psd -32.3 [expr {$yVSS7-0.205}] 32.3 [expr {$yVSS7+0.205}]
rect li -32.3 [expr {$yVSS7-0.165}] 32.3 [expr {$yVSS7+0.165}]
rect psc -31.98 [expr {$yVSS7-0.085}] 31.98 [expr {$yVSS7+0.085}]
rect mcon -31.98 [expr {$yVSS7-0.085}] 31.98 [expr {$yVSS7+0.085}]

# Draw the output phase tracks
hwire m1 $yph1b -1.83 1.83
hwire m1 $yph2b -3.33 3.33
stack -0.4 $yph1b 1 4
stack 0.4 $yph2b 1 4
tag ph1b m1 -1.5 $yph1b
tag ph2b m1 -2.5 $yph2b

# Bias the N1 sinks from nb
hwire m3 [expr {$yN1-0.165}] -8.1 8.1
foreach x {-8.1 8.1} { stack $x [expr {$yN1-0.165}] 1 3 }
via 3 8.1 [expr {$yN1-0.165}]

foreach sx {1 -1} {
    # Place the sinks and output chopper
    set own [side $ySp $ySn]; set other [side $ySn $ySp]
    set sinka [side MNSPa MNSNa]; set sinkb [side MNSPb MNSNb]
    device $sinka nfet_01v8 6 6 4 -29.43 [expr {$yN1-6.88}]
    device $sinkb nfet_01v8 6 6 4 -29.43 [expr {$yN2-6.88}]

    # Join the sink halves' gates at the outer end and lead them
    foreach name [list $sinka $sinkb] {
        strap $name t
        hwire m1 [prop $name pt] -29.96 -29.4 0.23
        via 1 -29.8 [prop $name pt]
    }
    vwire m2 -29.8 [prop $sinka pt] [prop $sinkb pt]
    leads $sinka {0 2 4} u -47.005
    leads $sinka {1 3} d $yFpN
    leads $sinkb {1 3} u $yFpN
    leads $sinkb {0 2 4} d $yVSS7

    # Place the output chopper
    # The inner switch's drain crosses the axis to the other side's S track.
    foreach {base x0 yph} [list MCO1 -2.98 $yph2b MCO3 -1.48 $yph1b] {
        set name [side $base [string map {MCO1 MCO2 MCO3 MCO4} $base]]
        device $name nfet_01v8 4 0.15 1 $x0 [expr {$yN1-4.57}] 1 0
        hwire m1 [prop $name pt] [expr {$x0-0.51}] [expr {$x0+0.51}] 0.23
        via 1 [expr {$x0-0.35}] [prop $name pt]
        vwire m2 [expr {$x0-0.35}] [prop $name pt] $yph
        via 1 [expr {$x0-0.35}] $yph
        lead $name 0 d $yFpN
        lead $name 1 u [expr {$base eq "MCO1" ? $own : $other}]
    }

    # Draw the Fp and S tracks
    hwire m1 $yFpN [strip [side MCO3 MCO4] 0] [strip $sinka 1]
    hwire m1 $own -20.045 0.895
    stack -20.045 $own 1 4
    stack -14.66 $yFpN 1 4
    tag [side Sp Sn] m1 -10 $own

    # Place the N3 devices
    set second [side M2P M2N]; set casc [side MNCP MNCN]; set sense [side ME1 ME2]
    device $second nfet_01v8 4 0.5 4 -25.52 [expr {$yN3-4.88}]
    device $casc nfet_01v8 8 2 4 -21.335 [expr {$yN3-8.88}]
    device $sense nfet_01v8_lvt 5 0.5 4 -10.885 [expr {$yN3-5.88}]

    # Lead the N3 devices
    foreach name [list $second $casc $sense] { strap $name t }
    leads $second {0 2 4} u $yVSS7
    leads $second {1 3} d $yL8
    leads $casc {1 3} u $yL7
    leads $casc {0 2 4} d $yL8
    leads $sense {1 3} u $yL7
    leads $sense {0 2 4} d $yL8

    # Draw the Ap, cmc, out1p and S tracks
    rect m1 [expr {[strip $second 1]-0.115}] [prop $second pt] [expr {[strip $second 1]+0.115}] $yL7
    hwire m1 $yL7 [strip $second 1] [strip $casc 3]
    hwire m1 $yL7 [strip $sense 1] -6.87
    hwire m1 $yL8 [strip $second 1] -23.005
    hwire m1 $yL8 [strip $casc 0] [strip $casc 4]
    stack -23.005 $yL8 1 4
    stack -20.045 $yL8 1 4
    stack -15.465 $yL7 1 4
    stack -6.87 $yL7 1 4

    # Bring cmc down to ME1
    hwire m3 $ycmcJog -17.4 -6.87
    via 3 -17.4 $ycmcJog
    via 3 -6.87 $ycmcJog
    vwire m4 -6.87 $ycmcJog $yL7 0.5

    # Bias the cascode from ncas
    stack -13.175 [prop $casc pt] 1 4
    vwire m4 -13.175 [prop $casc pt] $yncasLane 0.5
    via 3 -13.175 $yncasLane
}
set sx 1

# Draw the ncas lane and cms feed
hwire m3 $yncasLane -13.175 13.175
via 3 -4.53 $yncasLane

# Feed cms to ME1
hwire m1 [prop ME1 pt] -11.4 [strip ME1 0] 0.23
stack -11.2 [prop ME1 pt] 1 4
vwire m4 -11.2 [prop ME1 pt] $ycmsLane 0.5
tag cms m1 -10 [prop ME1 pt]

# Place the CMFB tail
device MET nfet_01v8 6 6 2 -6.435 [expr {$yN3-6.88}]
strap MET t
leads MET {0 2} u $yVSS7
lead MET 1 d $yL8

# Draw the et track and bias MET from nb
hwire m1 $yL8 [strip ME1 0] [expr {-[strip ME1 0]}]
via 1 3.145 [prop MET pt]
vwire m2 3.145 [prop MET pt] $ynbJog
via 2 3.145 $ynbJog
hwire m3 $ynbJog 3.145 8.1
via 3 8.1 $ynbJog
tag et m1 0 $yL8

# Place the N4 bias row
device MNBP nfet_01v8 3 6 1 -14.105 [expr {$yN4-3.88}]
device MNCB nfet_01v8 0.7 8 1 -4.6 [expr {$yN4-1.58}]
device MNBC nfet_01v8 8 2 4 4.98 [expr {$yN4-8.88}]
device MNB nfet_01v8 6 6 2 15.43 [expr {$yN4-6.88}]

# Lead the N4 devices and draw their tracks
foreach name {MNBP MNB} { strap $name t }
hwire m1 [prop MNBC pt] [expr {[strip MNCB 0]-0.115}] [expr {[strip MNBC 4]+0.115}] 0.23
foreach {name strips} {MNBP 0 MNCB 1 MNB {0 2}} { leads $name $strips d $yVSSr }
lead MNBP 1 u $yL1
hwire m1 $yL1 [strip MNBP 1] -7.67
stack -7.67 $yL1 1 4

# Tie the ncas diode's drain to its gate
# The gate strap is too close above an nfet strip for a via, so metal 1 bridges the gap.
rect m1 [expr {[strip MNCB 0]-0.115}] [expr {[prop MNCB dtop]-0.2}] [expr {[strip MNCB 0]+0.115}] [prop MNCB pt]
gate MNCB t [strip MNCB 0] $yL1
stack -4.53 $yL1 1 4
hwire m1 $yL1 -4.53 [strip MNCB 0]

# Join nbx and nb
leads MNBC {0 2 4} u $yL1
leads MNBC {1 3} u $yL2
lead MNB 1 u $yL1
hwire m1 $yL1 [strip MNBC 0] [strip MNB 1]
gate MNBP t -10.8 $yL2
gate MNB t 18.72 $yL2
hwire m1 $yL2 -10.8 18.72
stack 8.1 $yL2 1 4
tag nbx m1 12 $yL1

puts "ota1: NMOS rows placed"

# Define the passive placers
proc capacitor {name w l x y} {
    set W [expr {$w + 1.86}]
    set left [expr {$::sx > 0 ? $x : -($x + $W)}]
    box values $left $y $left $y
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $l
    if {$::sx < 0} { select cell $name; sideways }
}
proc resistor {name type l nx x y} {
    set w [expr {$type eq "0p35" ? 0.35 : 1.41}]
    set W [expr {($nx-1)*0.83 + $w}]
    set left [expr {$::sx > 0 ? $x : -($x + $W)}]
    box values $left $y $left $y
    magic::gencell sky130::sky130_fd_pr__res_high_po_$type $name w $w l $l nx $nx guard 0
}

# Place the passives at the sides
# Cc and the CMFB sense capacitor share out1p on their metal 3 plates; their top plates (zp,
# cms) are metal 4. MIMs keep 1.34 um from unrelated metal 3 (capm.11).
set yOut -11.0; set yApLane -76.9; set yRsLane -89.1; set xVDD -33.3

foreach sx {1 -1} {
    # Place Cc and join its plates
    set cc1 [side CCP1 CCN1]; set cc2 [side CCP2 CCN2]
    capacitor $cc1 28 28 -64.0 -31.0
    capacitor $cc2 28 28 -64.0 -60.4
    rect m4 -34.64 -32.1 -34.16 -30.9
    rect m4 -50.0 -32.5 -40.0 -30.5
    rect m3 -64.0 -32.1 -34.14 -30.9

    # Bring out1p in from the load
    hwire m3 $yOut -34.2 -23.005
    via 3 -23.005 $yOut

    # Place Rz
    set rzero [side RZP RZN]
    resistor $rzero 1p41 11.3 1 -45.5 -78.0

    # Join Rz to zp above and to Ap in the core
    stack -44.795 -63.6 1 4
    vwire m4 -44.795 -63.6 -59.9 0.5
    stack -44.795 $yApLane 1 3
    hwire m3 $yApLane -44.795 -28.5
    via 3 -28.5 $yApLane
    vwire m4 -28.5 $yApLane $yL7 0.5
    stack -28.5 $yL7 1 4
    hwire m1 $yL7 -28.66 [strip [side M2P M2N] 1]

    # Place the CMFB sense pair
    # The sense resistor is 14 series segments of 23 um, which LVS merges into one.
    set csense [side CSP CSN]; set rsense [side RSP RSN]
    capacitor $csense 7 7 -43.0 -71.0

    # Join the sense capacitor to out1p and cms
    vwire m4 -34.4 -63.7 -60.3 0.48
    vwire m4 -39.3 -64.2 $ycmsLane 0.5
    via 3 -39.3 $ycmsLane
    resistor $rsense 0p35 23 14 -64.0 -90.2

    # Chain the resistor segments and join its ends to cms and out1p
    for {set i 0} {$i < 13} {incr i} {
        set x [expr {-64.0 + 0.83*$i}]
        set y [expr {$i % 2 ? -89.6 : -65.6}]
        rect m1 [expr {$x+0.05}] $y [expr {$x+1.13}] [expr {$y+1.0}]
    }
    stack -63.825 $yRsLane 1 4
    vwire m4 -63.825 $yRsLane $ycmsLane 0.5
    via 3 -63.825 $ycmsLane
    stack -53.035 $yRsLane 1 3
    hwire m3 $yRsLane -53.035 -34.4
    via 3 -34.4 $yRsLane
    vwire m4 -34.4 $yRsLane -70.8 0.48
    tag [side zp zn] m4 -44.795 -62.0
}
set sx 1

# Draw the cms lane across the block
hwire m3 $ycmsLane -63.825 63.825
via 3 -11.2 $ycmsLane
puts "ota1: passives placed"

# Run the long wires in metal 4
foreach sx {1 -1} {
    vwire m4 -23.005 $yPLD $yL8 0.5
    vwire m4 -17.4 $yPBD $ycmcJog 0.5
    vwire m4 -15.465 $yAp $yL7 0.5
    vwire m4 -14.66 [side $yFp $yFn] $yFpN 0.5
    vwire m4 -20.045 [side $ySp $ySn] $yL8 0.5
    vwire m4 -5.855 $yPLD $ycsT 0.5
}
set sx 1
vwire m4 -7.67 $yPBD $yL1 0.5
vwire m4 -4.53 $yPBD $yL1 0.5
vwire m4 8.1 $yPBD $yL2 0.5

# Define the logic helpers
# A column is an N device under a P device with their gates joined between them. Levels hang
# from the P row's bottom yb: VDD +4.3, NOR output +3.55, P drains +2.9, gates -0.235,
# N drains -2.35 and VSS -3.1.

# Draw a tap strip under a rail
proc tap {kind x1 x2 y} {
    set cont [expr {$kind eq "nsd" ? "nsc" : "psc"}]
    rect $kind $x1 [expr {$y-0.205}] $x2 [expr {$y+0.205}]
    rect li $x1 [expr {$y-0.165}] $x2 [expr {$y+0.165}]
    rect $cont [expr {$x1+0.1}] [expr {$y-0.085}] [expr {$x2-0.1}] [expr {$y+0.085}]
    rect mcon [expr {$x1+0.1}] [expr {$y-0.085}] [expr {$x2-0.1}] [expr {$y+0.085}]
    hwire m1 $y $x1 $x2 0.5
}
# Draw a row's well and rails
proc row {yb x1 x2} {
    rect nwell $x1 $yb $x2 [expr {$yb+4.9}]
    tap nsd [expr {$x1+0.3}] [expr {$x2-0.3}] [expr {$yb+4.3}]
    tap psd [expr {$x1+0.3}] [expr {$x2-0.3}] [expr {$yb-3.1}]
}
# Draw one column
# Sources sit on strips ns and ps (-1 for none); it returns the x of the drain wire.
proc column {n p l wn wp x yb {ns 0} {ps 0}} {
    set ynp [expr {$yb-0.65}]
    device $n nfet_01v8 $wn $l 1 $x [expr {$ynp-$wn-0.405}] 1 0
    device $p pfet_01v8 $wp $l 1 [expr {$x-0.18}] $yb 0 1
    lassign [expr {$l < 0.5 ? {0.22 0.51} : {0.31 1.27}}] a b
    rect m1 [expr {$x+$a}] [expr {$ynp-0.115}] [expr {$x+$b}] [expr {$yb+0.295}]
    set xs [strip $n $ns]
    rect m1 [expr {$xs-0.115}] [expr {$yb-3.1}] [expr {$xs+0.115}] [expr {[prop $n dbot]+0.2}]
    if {$ps >= 0} {
        set xp [strip $p $ps]
        rect m1 [expr {$xp-0.115}] [expr {[prop $p dtop]-0.2}] [expr {$xp+0.115}] [expr {$yb+4.3}]
    }
    return [expr {[strip $n 1]+0.45}]
}
# Join a column's drains
proc drains {n p xb yb} {
    set xd [strip $n 1]
    rect m1 [expr {$xd-0.115}] [expr {$yb-2.35}] [expr {$xd+0.115}] [expr {[prop $n dbot]+0.2}]
    hwire m1 [expr {$yb-2.35}] $xd $xb
    rect m1 [expr {$xd-0.115}] [expr {[prop $p dtop]-0.2}] [expr {$xd+0.115}] [expr {$yb+2.9}]
    hwire m1 [expr {$yb+2.9}] $xd $xb
    vwire m2 $xb [expr {$yb-2.35}] [expr {$yb+2.9}]
    via 1 $xb [expr {$yb-2.35}]
    via 1 $xb [expr {$yb+2.9}]
}
# Feed the next column's gate
proc feed {xb xnext yb} {
    via 1 $xb [expr {$yb-0.235}]
    hwire m1 [expr {$yb-0.235}] $xb [expr {$xnext+0.4}]
}
# Draw a two-input NOR
# N in parallel and P in series; the output is the second column's drain wire.
proc nor {n1 p1 n2 p2 x1 x2 yb} {
    set xb1 [column $n1 $p1 0.15 0.5 2 $x1 $yb]
    set xb2 [column $n2 $p2 0.15 0.5 2 $x2 $yb 1 -1]
    rect m1 [expr {[strip $n1 1]-0.115}] [expr {$yb-2.35}] [expr {[strip $n1 1]+0.115}] [expr {[prop $n1 dbot]+0.2}]
    rect m1 [expr {[strip $n2 0]-0.115}] [expr {$yb-2.35}] [expr {[strip $n2 0]+0.115}] [expr {[prop $n2 dbot]+0.2}]
    hwire m1 [expr {$yb-2.35}] [strip $n1 1] [strip $n2 0]
    foreach {d i} [list $p1 1 $p2 0] {
        rect m1 [expr {[strip $d $i]-0.115}] [expr {[prop $d dtop]-0.2}] [expr {[strip $d $i]+0.115}] [expr {$yb+2.9}]
    }
    hwire m1 [expr {$yb+2.9}] [strip $p1 1] [strip $p2 0]
    rect m1 [expr {[strip $p2 1]-0.115}] [expr {[prop $p2 dtop]-0.2}] [expr {[strip $p2 1]+0.115}] [expr {$yb+3.55}]
    hwire m1 [expr {$yb+3.55}] $xb1 $xb2
    vwire m2 $xb1 [expr {$yb-2.35}] [expr {$yb+3.55}]
    via 1 $xb1 [expr {$yb-2.35}]
    via 1 $xb1 [expr {$yb+3.55}]
    vwire m2 $xb2 [expr {$yb-0.235}] [expr {$yb+3.55}]
    via 1 $xb2 [expr {$yb+3.55}]
    return $xb2
}
# Drop a gate input from above
proc riser {x yb y} {
    via 1 $x [expr {$yb-0.235}]
    vwire m2 $x [expr {$yb-0.235}] $y
}

# Place the two logic rows
set yA -94.3; set yB -103.7; set yd2 -87.5; set yph1bL -88.3; set yph1L -89.1; set yd1 -98.4
set yph2bL -107.8; set yph2L -108.6
row $yA -8.4 7.0
row $yB -8.4 7.9

# Draw chain A (ph1b, ph1, d1)
set xb [nor MA1N MA1P MA2N MA2P -5.2 -3.565 $yA]
riser -3.2 $yA $yd2
via 2 -3.2 $yd2
foreach {n p l wn wp x} {MA3N MA3P 0.15 1 2 -1.93 MA4N MA4P 0.15 1 2 -0.295 MA5N MA5P 1 0.5 1 1.34 MA6N MA6P 1 0.5 1 3.825} {
    feed $xb $x $yA
    set xb [column $n $p $l $wn $wp $x $yA]
    drains $n $p $xb $yA
    set out($n) $xb
}

# Take ph1b and ph1 up to their wires and d1 down to chain B
vwire m2 $out(MA3N) [expr {$yA+2.9}] $yph1bL
via 2 $out(MA3N) $yph1bL
hwire m3 $yph1bL $out(MA3N) -0.4
via 3 -0.4 $yph1bL
vwire m2 $out(MA4N) [expr {$yA+2.9}] $yph1L
via 2 $out(MA4N) $yph1L
hwire m3 $yph1L $out(MA4N) -1.2
via 3 -1.2 $yph1L
vwire m2 $out(MA6N) [expr {$yA-2.35}] $yd1
via 1 $out(MA6N) $yd1

# Draw chain B (chopb, ph2b, ph2, d2)
set xb [column MI0N MI0P 0.15 0.5 1 -6.0 $yB]
drains MI0N MI0P $xb $yB
feed $xb -4.365 $yB
set xb [nor MB1N MB1P MB2N MB2P -4.365 -2.73 $yB]
riser -2.365 $yB $yd1
via 1 -2.365 $yd1
hwire m1 $yd1 -2.365 $out(MA6N)
foreach {n p l wn wp x} {MB3N MB3P 0.15 1 2 -1.095 MB4N MB4P 0.15 1 2 0.54 MB5N MB5P 1 0.5 1 2.175 MB6N MB6P 1 0.5 1 4.66} {
    feed $xb $x $yB
    set xb [column $n $p $l $wn $wp $x $yB]
    drains $n $p $xb $yB
    set out($n) $xb
}

# Take ph2b and ph2 down to their wires and d2 up to chain A
vwire m2 $out(MB3N) [expr {$yB-2.35}] $yph2bL
via 2 $out(MB3N) $yph2bL
hwire m3 $yph2bL $out(MB3N) 0.4
via 3 0.4 $yph2bL
vwire m2 $out(MB4N) [expr {$yB-2.35}] $yph2L
via 2 $out(MB4N) $yph2L
hwire m3 $yph2L $out(MB4N) 1.2
via 3 1.2 $yph2L
vwire m2 $out(MB6N) [expr {$yB+2.9}] $yd2
via 2 $out(MB6N) $yd2
hwire m3 $yd2 -3.2 $out(MB6N)

# Feed chop to both chains
foreach y [list $yA $yB] x {-5.2 -6.0} {
    via 1 -6.9 [expr {$y-0.235}]
    hwire m1 [expr {$y-0.235}] -6.9 [expr {$x+0.4}]
}
vwire m2 -6.9 [expr {$yA-0.235}] [expr {$yB-0.235}]

# Tie the logic rails to VSS and VDD
vwire m2 -8.8 -86.795 [expr {$yB-3.1}]
foreach y [list -86.795 [expr {$yA-3.1}] [expr {$yB-3.1}]] { via 1 -8.8 $y }
hwire m1 [expr {$yA-3.1}] -8.8 -7.3 0.5
hwire m1 [expr {$yB-3.1}] -8.8 -7.3 0.5

# Bring VDD from the PMOS ring down both sides to the logic rails
# Both sides carry the wire, so that Cc's bottom plates see the same neighbour.
foreach sx {1 -1} xa {-7.8 -5.9} xb {-7.8 -7.2} {
    stack -26.0 -0.205 1 3
    hwire m3 -0.205 $xVDD -26.0
    via 3 $xVDD -0.205
    vwire m4 $xVDD -0.205 [expr {$yB+4.3}] 0.5
    foreach y [list [expr {$yA+4.3}] [expr {$yB+4.3}]] x [list $xa $xb] {
        stack $x $y 1 3
        hwire m3 $y $xVDD $x
        via 3 $xVDD $y
    }
}
set sx 1

# Run the phase wires down
vwire m4 -1.2 $yph1 $yph1L 0.5
vwire m4 1.2 $yph2 $yph2L 0.5
vwire m4 -0.4 $yph1b $yph1bL 0.5
vwire m4 0.4 $yph2b $yph2bL 0.5
tag d1 m1 0 $yd1
puts "ota1: chop logic placed"

# Label the ports in order
set i 0
foreach {name layer x y} [list VGp m1 -20.5 -40.7 VGn m1 20.5 -40.7 out1p m3 -30 $yOut out1n m3 30 $yOut \
        chop m2 -6.9 -100.0 vcm1 m1 10 [prop ME2 pt] ib1 m1 0 [prop MPB pb] VDD m1 0 $yVDD1 VSS m1 0 $yVSS7] {
    box values $x $y $x $y
    label $name c $layer
    port make [incr i]
}

# Write the GDS
puts "ota1: writing build/layout/ota1.gds"
select top cell
gds write build/layout/ota1.gds
quit -noprompt
