v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {innet: input and feedback resistors with range switches} -1600 -400 0 0 0.6 0.6 {}
C {ipin.sym} -1600 -280 0 0 {name=p1 lab=Xp}
C {ipin.sym} -1600 -240 0 0 {name=p2 lab=Xn}
C {ipin.sym} -1600 -200 0 0 {name=p3 lab=Yp}
C {ipin.sym} -1600 -160 0 0 {name=p4 lab=Yn}
C {iopin.sym} -1600 -120 0 0 {name=p5 lab=VGp}
C {iopin.sym} -1600 -80 0 0 {name=p6 lab=VGn}
C {opin.sym} -1600 -40 0 0 {name=p7 lab=A}
C {opin.sym} -1600 0 0 0 {name=p8 lab=B}
C {ipin.sym} -1600 40 0 0 {name=p9 lab=range}
C {iopin.sym} -1600 80 0 0 {name=p10 lab=VDD}
C {iopin.sym} -1600 120 0 0 {name=p11 lab=VSS}
T {Range select} -1100 -200 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} -630 -100 0 0 {name=MDR1N W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -610 -130 0 0 {name=l_MDR1N_D sig_type=std_logic lab=rngb}
C {lab_pin.sym} -650 -100 0 1 {name=l_MDR1N_G sig_type=std_logic lab=range}
C {lab_pin.sym} -610 -70 0 0 {name=l_MDR1N_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} -610 -100 0 0 {name=l_MDR1N_B sig_type=std_logic lab=VSS}
T {minimum inverter: static range select} -780 -55 0 0 0.13 0.13 {}
C {sky130_fd_pr/pfet_01v8.sym} -210 -100 0 0 {name=MDR1P W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -190 -70 0 0 {name=l_MDR1P_D sig_type=std_logic lab=rngb}
C {lab_pin.sym} -230 -100 0 1 {name=l_MDR1P_G sig_type=std_logic lab=range}
C {lab_pin.sym} -190 -130 0 0 {name=l_MDR1P_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} -190 -100 0 0 {name=l_MDR1P_B sig_type=std_logic lab=VDD}
T {2:1 for the hole mobility} -360 -55 0 0 0.13 0.13 {}
C {sky130_fd_pr/nfet_01v8.sym} 210 -100 0 0 {name=MDR2N W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 230 -130 0 0 {name=l_MDR2N_D sig_type=std_logic lab=rng}
C {lab_pin.sym} 190 -100 0 1 {name=l_MDR2N_G sig_type=std_logic lab=rngb}
C {lab_pin.sym} 230 -70 0 0 {name=l_MDR2N_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 230 -100 0 0 {name=l_MDR2N_B sig_type=std_logic lab=VSS}
T {second inverter: range in phase, to the gain-
four switches} 60 -55 0 0 0.13 0.13 {}
C {sky130_fd_pr/pfet_01v8.sym} 630 -100 0 0 {name=MDR2P W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 650 -70 0 0 {name=l_MDR2P_D sig_type=std_logic lab=rng}
C {lab_pin.sym} 610 -100 0 1 {name=l_MDR2P_G sig_type=std_logic lab=rngb}
C {lab_pin.sym} 650 -130 0 0 {name=l_MDR2P_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 650 -100 0 0 {name=l_MDR2P_B sig_type=std_logic lab=VDD}
T {2:1} 480 -55 0 0 0.13 0.13 {}
T {Input units: Xp, Yn to VGp; Xn, Yp to VGn} -1100 220 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po_1p41.sym} -1680 320 0 0 {name=RIXp1 L=217 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} -1680 290 0 0 {name=l_RIXp1_P sig_type=std_logic lab=Xp}
C {lab_pin.sym} -1680 350 0 0 {name=l_RIXp1_M sig_type=std_logic lab=uXp1}
C {lab_pin.sym} -1700 320 0 1 {name=l_RIXp1_B sig_type=std_logic lab=VSS}
T {50 kOhm unit (1.41 x 217 um, 306 um2:
sigma(dR/R) = 0.12 %)} -1830 365 0 0 0.13 0.13 {}
C {sky130_fd_pr/res_high_po_1p41.sym} -1260 320 0 0 {name=RIXp2 L=217 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} -1260 290 0 0 {name=l_RIXp2_P sig_type=std_logic lab=Xp}
C {lab_pin.sym} -1260 350 0 0 {name=l_RIXp2_M sig_type=std_logic lab=uXp2}
C {lab_pin.sym} -1280 320 0 1 {name=l_RIXp2_B sig_type=std_logic lab=VSS}
T {unit, gain four only} -1410 365 0 0 0.13 0.13 {}
C {sky130_fd_pr/res_high_po_1p41.sym} -840 320 0 0 {name=RIXp3 L=217 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} -840 290 0 0 {name=l_RIXp3_P sig_type=std_logic lab=Xp}
C {lab_pin.sym} -840 350 0 0 {name=l_RIXp3_M sig_type=std_logic lab=uXp3}
C {lab_pin.sym} -860 320 0 1 {name=l_RIXp3_B sig_type=std_logic lab=VSS}
T {unit, gain four only} -990 365 0 0 0.13 0.13 {}
C {sky130_fd_pr/res_high_po_1p41.sym} -420 320 0 0 {name=RIXp4 L=217 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} -420 290 0 0 {name=l_RIXp4_P sig_type=std_logic lab=Xp}
C {lab_pin.sym} -420 350 0 0 {name=l_RIXp4_M sig_type=std_logic lab=uXp4}
C {lab_pin.sym} -440 320 0 1 {name=l_RIXp4_B sig_type=std_logic lab=VSS}
T {unit, gain four only} -570 365 0 0 0.13 0.13 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 320 0 0 {name=MSXp1 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 290 0 0 {name=l_MSXp1_D sig_type=std_logic lab=uXp1}
C {lab_pin.sym} 400 320 0 1 {name=l_MSXp1_G sig_type=std_logic lab=VDD}
C {lab_pin.sym} 440 350 0 0 {name=l_MSXp1_S sig_type=std_logic lab=VGp}
C {lab_pin.sym} 440 320 0 0 {name=l_MSXp1_B sig_type=std_logic lab=VSS}
T {always on: the unit switch that both ranges
share, NMOS half; Ron about 0.25 kOhm at tt,
sized at ss_cold for under 1 % of R} 270 365 0 0 0.13 0.13 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 320 0 0 {name=PSXp1 W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 350 0 0 {name=l_PSXp1_D sig_type=std_logic lab=uXp1}
C {lab_pin.sym} 820 320 0 1 {name=l_PSXp1_G sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 290 0 0 {name=l_PSXp1_S sig_type=std_logic lab=VGp}
C {lab_pin.sym} 860 320 0 0 {name=l_PSXp1_B sig_type=std_logic lab=VDD}
T {PMOS half, gate on VSS: the transmission-
gate unit of fbsw, so both paths keep
their ratio by repetition} 690 365 0 0 0.13 0.13 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 320 0 0 {name=MSXp2 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 290 0 0 {name=l_MSXp2_D sig_type=std_logic lab=uXp2}
C {lab_pin.sym} 1240 320 0 1 {name=l_MSXp2_G sig_type=std_logic lab=rng}
C {lab_pin.sym} 1280 350 0 0 {name=l_MSXp2_S sig_type=std_logic lab=VGp}
C {lab_pin.sym} 1280 320 0 0 {name=l_MSXp2_B sig_type=std_logic lab=VSS}
T {on in gain four; off with its gate at 0 V and
source at 0.6 V, so it leaks only its junction} 1110 365 0 0 0.13 0.13 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 320 0 0 {name=PSXp2 W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 350 0 0 {name=l_PSXp2_D sig_type=std_logic lab=uXp2}
C {lab_pin.sym} 1660 320 0 1 {name=l_PSXp2_G sig_type=std_logic lab=rngb}
C {lab_pin.sym} 1700 290 0 0 {name=l_PSXp2_S sig_type=std_logic lab=VGp}
C {lab_pin.sym} 1700 320 0 0 {name=l_PSXp2_B sig_type=std_logic lab=VDD}
T {PMOS half, gate on rngb; off with its gate
at VDD} 1530 365 0 0 0.13 0.13 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 320 0 0 {name=MSXp3 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 290 0 0 {name=l_MSXp3_D sig_type=std_logic lab=uXp3}
C {lab_pin.sym} 2080 320 0 1 {name=l_MSXp3_G sig_type=std_logic lab=rng}
C {lab_pin.sym} 2120 350 0 0 {name=l_MSXp3_S sig_type=std_logic lab=VGp}
C {lab_pin.sym} 2120 320 0 0 {name=l_MSXp3_B sig_type=std_logic lab=VSS}
T {on in gain four; off with its gate at 0 V and
source at 0.6 V, so it leaks only its junction} 1950 365 0 0 0.13 0.13 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2520 320 0 0 {name=PSXp3 W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2540 350 0 0 {name=l_PSXp3_D sig_type=std_logic lab=uXp3}
C {lab_pin.sym} 2500 320 0 1 {name=l_PSXp3_G sig_type=std_logic lab=rngb}
C {lab_pin.sym} 2540 290 0 0 {name=l_PSXp3_S sig_type=std_logic lab=VGp}
C {lab_pin.sym} 2540 320 0 0 {name=l_PSXp3_B sig_type=std_logic lab=VDD}
T {PMOS half, gate on rngb; off with its gate
at VDD} 2370 365 0 0 0.13 0.13 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2940 320 0 0 {name=MSXp4 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2960 290 0 0 {name=l_MSXp4_D sig_type=std_logic lab=uXp4}
C {lab_pin.sym} 2920 320 0 1 {name=l_MSXp4_G sig_type=std_logic lab=rng}
C {lab_pin.sym} 2960 350 0 0 {name=l_MSXp4_S sig_type=std_logic lab=VGp}
C {lab_pin.sym} 2960 320 0 0 {name=l_MSXp4_B sig_type=std_logic lab=VSS}
T {on in gain four; off with its gate at 0 V and
source at 0.6 V, so it leaks only its junction} 2790 365 0 0 0.13 0.13 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3360 320 0 0 {name=PSXp4 W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3380 350 0 0 {name=l_PSXp4_D sig_type=std_logic lab=uXp4}
C {lab_pin.sym} 3340 320 0 1 {name=l_PSXp4_G sig_type=std_logic lab=rngb}
C {lab_pin.sym} 3380 290 0 0 {name=l_PSXp4_S sig_type=std_logic lab=VGp}
C {lab_pin.sym} 3380 320 0 0 {name=l_PSXp4_B sig_type=std_logic lab=VDD}
T {PMOS half, gate on rngb; off with its gate
at VDD} 3210 365 0 0 0.13 0.13 {}
C {sky130_fd_pr/res_high_po_1p41.sym} -1680 580 0 0 {name=RIYn1 L=217 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} -1680 550 0 0 {name=l_RIYn1_P sig_type=std_logic lab=Yn}
C {lab_pin.sym} -1680 610 0 0 {name=l_RIYn1_M sig_type=std_logic lab=uYn1}
C {lab_pin.sym} -1700 580 0 1 {name=l_RIYn1_B sig_type=std_logic lab=VSS}
T {50 kOhm unit (1.41 x 217 um, 306 um2:
sigma(dR/R) = 0.12 %)} -1830 625 0 0 0.13 0.13 {}
C {sky130_fd_pr/res_high_po_1p41.sym} -1260 580 0 0 {name=RIYn2 L=217 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} -1260 550 0 0 {name=l_RIYn2_P sig_type=std_logic lab=Yn}
C {lab_pin.sym} -1260 610 0 0 {name=l_RIYn2_M sig_type=std_logic lab=uYn2}
C {lab_pin.sym} -1280 580 0 1 {name=l_RIYn2_B sig_type=std_logic lab=VSS}
T {unit, gain four only} -1410 625 0 0 0.13 0.13 {}
C {sky130_fd_pr/res_high_po_1p41.sym} -840 580 0 0 {name=RIYn3 L=217 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} -840 550 0 0 {name=l_RIYn3_P sig_type=std_logic lab=Yn}
C {lab_pin.sym} -840 610 0 0 {name=l_RIYn3_M sig_type=std_logic lab=uYn3}
C {lab_pin.sym} -860 580 0 1 {name=l_RIYn3_B sig_type=std_logic lab=VSS}
T {unit, gain four only} -990 625 0 0 0.13 0.13 {}
C {sky130_fd_pr/res_high_po_1p41.sym} -420 580 0 0 {name=RIYn4 L=217 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} -420 550 0 0 {name=l_RIYn4_P sig_type=std_logic lab=Yn}
C {lab_pin.sym} -420 610 0 0 {name=l_RIYn4_M sig_type=std_logic lab=uYn4}
C {lab_pin.sym} -440 580 0 1 {name=l_RIYn4_B sig_type=std_logic lab=VSS}
T {unit, gain four only} -570 625 0 0 0.13 0.13 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 580 0 0 {name=MSYn1 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 550 0 0 {name=l_MSYn1_D sig_type=std_logic lab=uYn1}
C {lab_pin.sym} 400 580 0 1 {name=l_MSYn1_G sig_type=std_logic lab=VDD}
C {lab_pin.sym} 440 610 0 0 {name=l_MSYn1_S sig_type=std_logic lab=VGp}
C {lab_pin.sym} 440 580 0 0 {name=l_MSYn1_B sig_type=std_logic lab=VSS}
T {always on: the unit switch that both ranges
share, NMOS half; Ron about 0.25 kOhm at tt,
sized at ss_cold for under 1 % of R} 270 625 0 0 0.13 0.13 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 580 0 0 {name=PSYn1 W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 610 0 0 {name=l_PSYn1_D sig_type=std_logic lab=uYn1}
C {lab_pin.sym} 820 580 0 1 {name=l_PSYn1_G sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 550 0 0 {name=l_PSYn1_S sig_type=std_logic lab=VGp}
C {lab_pin.sym} 860 580 0 0 {name=l_PSYn1_B sig_type=std_logic lab=VDD}
T {PMOS half, gate on VSS: the transmission-
gate unit of fbsw, so both paths keep
their ratio by repetition} 690 625 0 0 0.13 0.13 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 580 0 0 {name=MSYn2 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 550 0 0 {name=l_MSYn2_D sig_type=std_logic lab=uYn2}
C {lab_pin.sym} 1240 580 0 1 {name=l_MSYn2_G sig_type=std_logic lab=rng}
C {lab_pin.sym} 1280 610 0 0 {name=l_MSYn2_S sig_type=std_logic lab=VGp}
C {lab_pin.sym} 1280 580 0 0 {name=l_MSYn2_B sig_type=std_logic lab=VSS}
T {on in gain four; off with its gate at 0 V and
source at 0.6 V, so it leaks only its junction} 1110 625 0 0 0.13 0.13 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 580 0 0 {name=PSYn2 W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 610 0 0 {name=l_PSYn2_D sig_type=std_logic lab=uYn2}
C {lab_pin.sym} 1660 580 0 1 {name=l_PSYn2_G sig_type=std_logic lab=rngb}
C {lab_pin.sym} 1700 550 0 0 {name=l_PSYn2_S sig_type=std_logic lab=VGp}
C {lab_pin.sym} 1700 580 0 0 {name=l_PSYn2_B sig_type=std_logic lab=VDD}
T {PMOS half, gate on rngb; off with its gate
at VDD} 1530 625 0 0 0.13 0.13 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 580 0 0 {name=MSYn3 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 550 0 0 {name=l_MSYn3_D sig_type=std_logic lab=uYn3}
C {lab_pin.sym} 2080 580 0 1 {name=l_MSYn3_G sig_type=std_logic lab=rng}
C {lab_pin.sym} 2120 610 0 0 {name=l_MSYn3_S sig_type=std_logic lab=VGp}
C {lab_pin.sym} 2120 580 0 0 {name=l_MSYn3_B sig_type=std_logic lab=VSS}
T {on in gain four; off with its gate at 0 V and
source at 0.6 V, so it leaks only its junction} 1950 625 0 0 0.13 0.13 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2520 580 0 0 {name=PSYn3 W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2540 610 0 0 {name=l_PSYn3_D sig_type=std_logic lab=uYn3}
C {lab_pin.sym} 2500 580 0 1 {name=l_PSYn3_G sig_type=std_logic lab=rngb}
C {lab_pin.sym} 2540 550 0 0 {name=l_PSYn3_S sig_type=std_logic lab=VGp}
C {lab_pin.sym} 2540 580 0 0 {name=l_PSYn3_B sig_type=std_logic lab=VDD}
T {PMOS half, gate on rngb; off with its gate
at VDD} 2370 625 0 0 0.13 0.13 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2940 580 0 0 {name=MSYn4 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2960 550 0 0 {name=l_MSYn4_D sig_type=std_logic lab=uYn4}
C {lab_pin.sym} 2920 580 0 1 {name=l_MSYn4_G sig_type=std_logic lab=rng}
C {lab_pin.sym} 2960 610 0 0 {name=l_MSYn4_S sig_type=std_logic lab=VGp}
C {lab_pin.sym} 2960 580 0 0 {name=l_MSYn4_B sig_type=std_logic lab=VSS}
T {on in gain four; off with its gate at 0 V and
source at 0.6 V, so it leaks only its junction} 2790 625 0 0 0.13 0.13 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3360 580 0 0 {name=PSYn4 W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3380 610 0 0 {name=l_PSYn4_D sig_type=std_logic lab=uYn4}
C {lab_pin.sym} 3340 580 0 1 {name=l_PSYn4_G sig_type=std_logic lab=rngb}
C {lab_pin.sym} 3380 550 0 0 {name=l_PSYn4_S sig_type=std_logic lab=VGp}
C {lab_pin.sym} 3380 580 0 0 {name=l_PSYn4_B sig_type=std_logic lab=VDD}
T {PMOS half, gate on rngb; off with its gate
at VDD} 3210 625 0 0 0.13 0.13 {}
C {sky130_fd_pr/res_high_po_1p41.sym} -1680 840 0 0 {name=RIXn1 L=217 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} -1680 810 0 0 {name=l_RIXn1_P sig_type=std_logic lab=Xn}
C {lab_pin.sym} -1680 870 0 0 {name=l_RIXn1_M sig_type=std_logic lab=uXn1}
C {lab_pin.sym} -1700 840 0 1 {name=l_RIXn1_B sig_type=std_logic lab=VSS}
T {50 kOhm unit (1.41 x 217 um, 306 um2:
sigma(dR/R) = 0.12 %)} -1830 885 0 0 0.13 0.13 {}
C {sky130_fd_pr/res_high_po_1p41.sym} -1260 840 0 0 {name=RIXn2 L=217 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} -1260 810 0 0 {name=l_RIXn2_P sig_type=std_logic lab=Xn}
C {lab_pin.sym} -1260 870 0 0 {name=l_RIXn2_M sig_type=std_logic lab=uXn2}
C {lab_pin.sym} -1280 840 0 1 {name=l_RIXn2_B sig_type=std_logic lab=VSS}
T {unit, gain four only} -1410 885 0 0 0.13 0.13 {}
C {sky130_fd_pr/res_high_po_1p41.sym} -840 840 0 0 {name=RIXn3 L=217 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} -840 810 0 0 {name=l_RIXn3_P sig_type=std_logic lab=Xn}
C {lab_pin.sym} -840 870 0 0 {name=l_RIXn3_M sig_type=std_logic lab=uXn3}
C {lab_pin.sym} -860 840 0 1 {name=l_RIXn3_B sig_type=std_logic lab=VSS}
T {unit, gain four only} -990 885 0 0 0.13 0.13 {}
C {sky130_fd_pr/res_high_po_1p41.sym} -420 840 0 0 {name=RIXn4 L=217 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} -420 810 0 0 {name=l_RIXn4_P sig_type=std_logic lab=Xn}
C {lab_pin.sym} -420 870 0 0 {name=l_RIXn4_M sig_type=std_logic lab=uXn4}
C {lab_pin.sym} -440 840 0 1 {name=l_RIXn4_B sig_type=std_logic lab=VSS}
T {unit, gain four only} -570 885 0 0 0.13 0.13 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 840 0 0 {name=MSXn1 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 810 0 0 {name=l_MSXn1_D sig_type=std_logic lab=uXn1}
C {lab_pin.sym} 400 840 0 1 {name=l_MSXn1_G sig_type=std_logic lab=VDD}
C {lab_pin.sym} 440 870 0 0 {name=l_MSXn1_S sig_type=std_logic lab=VGn}
C {lab_pin.sym} 440 840 0 0 {name=l_MSXn1_B sig_type=std_logic lab=VSS}
T {always on: the unit switch that both ranges
share, NMOS half; Ron about 0.25 kOhm at tt,
sized at ss_cold for under 1 % of R} 270 885 0 0 0.13 0.13 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 840 0 0 {name=PSXn1 W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 870 0 0 {name=l_PSXn1_D sig_type=std_logic lab=uXn1}
C {lab_pin.sym} 820 840 0 1 {name=l_PSXn1_G sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 810 0 0 {name=l_PSXn1_S sig_type=std_logic lab=VGn}
C {lab_pin.sym} 860 840 0 0 {name=l_PSXn1_B sig_type=std_logic lab=VDD}
T {PMOS half, gate on VSS: the transmission-
gate unit of fbsw, so both paths keep
their ratio by repetition} 690 885 0 0 0.13 0.13 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 840 0 0 {name=MSXn2 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 810 0 0 {name=l_MSXn2_D sig_type=std_logic lab=uXn2}
C {lab_pin.sym} 1240 840 0 1 {name=l_MSXn2_G sig_type=std_logic lab=rng}
C {lab_pin.sym} 1280 870 0 0 {name=l_MSXn2_S sig_type=std_logic lab=VGn}
C {lab_pin.sym} 1280 840 0 0 {name=l_MSXn2_B sig_type=std_logic lab=VSS}
T {on in gain four; off with its gate at 0 V and
source at 0.6 V, so it leaks only its junction} 1110 885 0 0 0.13 0.13 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 840 0 0 {name=PSXn2 W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 870 0 0 {name=l_PSXn2_D sig_type=std_logic lab=uXn2}
C {lab_pin.sym} 1660 840 0 1 {name=l_PSXn2_G sig_type=std_logic lab=rngb}
C {lab_pin.sym} 1700 810 0 0 {name=l_PSXn2_S sig_type=std_logic lab=VGn}
C {lab_pin.sym} 1700 840 0 0 {name=l_PSXn2_B sig_type=std_logic lab=VDD}
T {PMOS half, gate on rngb; off with its gate
at VDD} 1530 885 0 0 0.13 0.13 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 840 0 0 {name=MSXn3 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 810 0 0 {name=l_MSXn3_D sig_type=std_logic lab=uXn3}
C {lab_pin.sym} 2080 840 0 1 {name=l_MSXn3_G sig_type=std_logic lab=rng}
C {lab_pin.sym} 2120 870 0 0 {name=l_MSXn3_S sig_type=std_logic lab=VGn}
C {lab_pin.sym} 2120 840 0 0 {name=l_MSXn3_B sig_type=std_logic lab=VSS}
T {on in gain four; off with its gate at 0 V and
source at 0.6 V, so it leaks only its junction} 1950 885 0 0 0.13 0.13 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2520 840 0 0 {name=PSXn3 W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2540 870 0 0 {name=l_PSXn3_D sig_type=std_logic lab=uXn3}
C {lab_pin.sym} 2500 840 0 1 {name=l_PSXn3_G sig_type=std_logic lab=rngb}
C {lab_pin.sym} 2540 810 0 0 {name=l_PSXn3_S sig_type=std_logic lab=VGn}
C {lab_pin.sym} 2540 840 0 0 {name=l_PSXn3_B sig_type=std_logic lab=VDD}
T {PMOS half, gate on rngb; off with its gate
at VDD} 2370 885 0 0 0.13 0.13 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2940 840 0 0 {name=MSXn4 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2960 810 0 0 {name=l_MSXn4_D sig_type=std_logic lab=uXn4}
C {lab_pin.sym} 2920 840 0 1 {name=l_MSXn4_G sig_type=std_logic lab=rng}
C {lab_pin.sym} 2960 870 0 0 {name=l_MSXn4_S sig_type=std_logic lab=VGn}
C {lab_pin.sym} 2960 840 0 0 {name=l_MSXn4_B sig_type=std_logic lab=VSS}
T {on in gain four; off with its gate at 0 V and
source at 0.6 V, so it leaks only its junction} 2790 885 0 0 0.13 0.13 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3360 840 0 0 {name=PSXn4 W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3380 870 0 0 {name=l_PSXn4_D sig_type=std_logic lab=uXn4}
C {lab_pin.sym} 3340 840 0 1 {name=l_PSXn4_G sig_type=std_logic lab=rngb}
C {lab_pin.sym} 3380 810 0 0 {name=l_PSXn4_S sig_type=std_logic lab=VGn}
C {lab_pin.sym} 3380 840 0 0 {name=l_PSXn4_B sig_type=std_logic lab=VDD}
T {PMOS half, gate on rngb; off with its gate
at VDD} 3210 885 0 0 0.13 0.13 {}
C {sky130_fd_pr/res_high_po_1p41.sym} -1680 1100 0 0 {name=RIYp1 L=217 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} -1680 1070 0 0 {name=l_RIYp1_P sig_type=std_logic lab=Yp}
C {lab_pin.sym} -1680 1130 0 0 {name=l_RIYp1_M sig_type=std_logic lab=uYp1}
C {lab_pin.sym} -1700 1100 0 1 {name=l_RIYp1_B sig_type=std_logic lab=VSS}
T {50 kOhm unit (1.41 x 217 um, 306 um2:
sigma(dR/R) = 0.12 %)} -1830 1145 0 0 0.13 0.13 {}
C {sky130_fd_pr/res_high_po_1p41.sym} -1260 1100 0 0 {name=RIYp2 L=217 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} -1260 1070 0 0 {name=l_RIYp2_P sig_type=std_logic lab=Yp}
C {lab_pin.sym} -1260 1130 0 0 {name=l_RIYp2_M sig_type=std_logic lab=uYp2}
C {lab_pin.sym} -1280 1100 0 1 {name=l_RIYp2_B sig_type=std_logic lab=VSS}
T {unit, gain four only} -1410 1145 0 0 0.13 0.13 {}
C {sky130_fd_pr/res_high_po_1p41.sym} -840 1100 0 0 {name=RIYp3 L=217 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} -840 1070 0 0 {name=l_RIYp3_P sig_type=std_logic lab=Yp}
C {lab_pin.sym} -840 1130 0 0 {name=l_RIYp3_M sig_type=std_logic lab=uYp3}
C {lab_pin.sym} -860 1100 0 1 {name=l_RIYp3_B sig_type=std_logic lab=VSS}
T {unit, gain four only} -990 1145 0 0 0.13 0.13 {}
C {sky130_fd_pr/res_high_po_1p41.sym} -420 1100 0 0 {name=RIYp4 L=217 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} -420 1070 0 0 {name=l_RIYp4_P sig_type=std_logic lab=Yp}
C {lab_pin.sym} -420 1130 0 0 {name=l_RIYp4_M sig_type=std_logic lab=uYp4}
C {lab_pin.sym} -440 1100 0 1 {name=l_RIYp4_B sig_type=std_logic lab=VSS}
T {unit, gain four only} -570 1145 0 0 0.13 0.13 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 1100 0 0 {name=MSYp1 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 1070 0 0 {name=l_MSYp1_D sig_type=std_logic lab=uYp1}
C {lab_pin.sym} 400 1100 0 1 {name=l_MSYp1_G sig_type=std_logic lab=VDD}
C {lab_pin.sym} 440 1130 0 0 {name=l_MSYp1_S sig_type=std_logic lab=VGn}
C {lab_pin.sym} 440 1100 0 0 {name=l_MSYp1_B sig_type=std_logic lab=VSS}
T {always on: the unit switch that both ranges
share, NMOS half; Ron about 0.25 kOhm at tt,
sized at ss_cold for under 1 % of R} 270 1145 0 0 0.13 0.13 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 1100 0 0 {name=PSYp1 W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 1130 0 0 {name=l_PSYp1_D sig_type=std_logic lab=uYp1}
C {lab_pin.sym} 820 1100 0 1 {name=l_PSYp1_G sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 1070 0 0 {name=l_PSYp1_S sig_type=std_logic lab=VGn}
C {lab_pin.sym} 860 1100 0 0 {name=l_PSYp1_B sig_type=std_logic lab=VDD}
T {PMOS half, gate on VSS: the transmission-
gate unit of fbsw, so both paths keep
their ratio by repetition} 690 1145 0 0 0.13 0.13 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 1100 0 0 {name=MSYp2 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 1070 0 0 {name=l_MSYp2_D sig_type=std_logic lab=uYp2}
C {lab_pin.sym} 1240 1100 0 1 {name=l_MSYp2_G sig_type=std_logic lab=rng}
C {lab_pin.sym} 1280 1130 0 0 {name=l_MSYp2_S sig_type=std_logic lab=VGn}
C {lab_pin.sym} 1280 1100 0 0 {name=l_MSYp2_B sig_type=std_logic lab=VSS}
T {on in gain four; off with its gate at 0 V and
source at 0.6 V, so it leaks only its junction} 1110 1145 0 0 0.13 0.13 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 1100 0 0 {name=PSYp2 W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 1130 0 0 {name=l_PSYp2_D sig_type=std_logic lab=uYp2}
C {lab_pin.sym} 1660 1100 0 1 {name=l_PSYp2_G sig_type=std_logic lab=rngb}
C {lab_pin.sym} 1700 1070 0 0 {name=l_PSYp2_S sig_type=std_logic lab=VGn}
C {lab_pin.sym} 1700 1100 0 0 {name=l_PSYp2_B sig_type=std_logic lab=VDD}
T {PMOS half, gate on rngb; off with its gate
at VDD} 1530 1145 0 0 0.13 0.13 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 1100 0 0 {name=MSYp3 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 1070 0 0 {name=l_MSYp3_D sig_type=std_logic lab=uYp3}
C {lab_pin.sym} 2080 1100 0 1 {name=l_MSYp3_G sig_type=std_logic lab=rng}
C {lab_pin.sym} 2120 1130 0 0 {name=l_MSYp3_S sig_type=std_logic lab=VGn}
C {lab_pin.sym} 2120 1100 0 0 {name=l_MSYp3_B sig_type=std_logic lab=VSS}
T {on in gain four; off with its gate at 0 V and
source at 0.6 V, so it leaks only its junction} 1950 1145 0 0 0.13 0.13 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2520 1100 0 0 {name=PSYp3 W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2540 1130 0 0 {name=l_PSYp3_D sig_type=std_logic lab=uYp3}
C {lab_pin.sym} 2500 1100 0 1 {name=l_PSYp3_G sig_type=std_logic lab=rngb}
C {lab_pin.sym} 2540 1070 0 0 {name=l_PSYp3_S sig_type=std_logic lab=VGn}
C {lab_pin.sym} 2540 1100 0 0 {name=l_PSYp3_B sig_type=std_logic lab=VDD}
T {PMOS half, gate on rngb; off with its gate
at VDD} 2370 1145 0 0 0.13 0.13 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2940 1100 0 0 {name=MSYp4 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2960 1070 0 0 {name=l_MSYp4_D sig_type=std_logic lab=uYp4}
C {lab_pin.sym} 2920 1100 0 1 {name=l_MSYp4_G sig_type=std_logic lab=rng}
C {lab_pin.sym} 2960 1130 0 0 {name=l_MSYp4_S sig_type=std_logic lab=VGn}
C {lab_pin.sym} 2960 1100 0 0 {name=l_MSYp4_B sig_type=std_logic lab=VSS}
T {on in gain four; off with its gate at 0 V and
source at 0.6 V, so it leaks only its junction} 2790 1145 0 0 0.13 0.13 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3360 1100 0 0 {name=PSYp4 W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3380 1130 0 0 {name=l_PSYp4_D sig_type=std_logic lab=uYp4}
C {lab_pin.sym} 3340 1100 0 1 {name=l_PSYp4_G sig_type=std_logic lab=rngb}
C {lab_pin.sym} 3380 1070 0 0 {name=l_PSYp4_S sig_type=std_logic lab=VGn}
C {lab_pin.sym} 3380 1100 0 0 {name=l_PSYp4_B sig_type=std_logic lab=VDD}
T {PMOS half, gate on rngb; off with its gate
at VDD} 3210 1145 0 0 0.13 0.13 {}
T {Feedback units: Xp + Yp to A, Xn + Yn to B} -1100 1420 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po_1p41.sym} -840 1520 0 0 {name=RFXp L=217 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} -840 1490 0 0 {name=l_RFXp_P sig_type=std_logic lab=Xp}
C {lab_pin.sym} -840 1550 0 0 {name=l_RFXp_M sig_type=std_logic lab=A}
C {lab_pin.sym} -860 1520 0 1 {name=l_RFXp_B sig_type=std_logic lab=VSS}
T {feedback unit, equal to the input unit:
density = g (X-Y)/(X+Y)} -990 1565 0 0 0.13 0.13 {}
C {sky130_fd_pr/res_high_po_1p41.sym} -420 1520 0 0 {name=RFYp L=217 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} -420 1490 0 0 {name=l_RFYp_P sig_type=std_logic lab=Yp}
C {lab_pin.sym} -420 1550 0 0 {name=l_RFYp_M sig_type=std_logic lab=A}
C {lab_pin.sym} -440 1520 0 1 {name=l_RFYp_B sig_type=std_logic lab=VSS}
T {feedback unit, equal to the input unit:
density = g (X-Y)/(X+Y)} -570 1565 0 0 0.13 0.13 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 420 1520 0 0 {name=RFXn L=217 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 420 1490 0 0 {name=l_RFXn_P sig_type=std_logic lab=Xn}
C {lab_pin.sym} 420 1550 0 0 {name=l_RFXn_M sig_type=std_logic lab=B}
C {lab_pin.sym} 400 1520 0 1 {name=l_RFXn_B sig_type=std_logic lab=VSS}
T {feedback unit, equal to the input unit:
density = g (X-Y)/(X+Y)} 270 1565 0 0 0.13 0.13 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 840 1520 0 0 {name=RFYn L=217 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 840 1490 0 0 {name=l_RFYn_P sig_type=std_logic lab=Yn}
C {lab_pin.sym} 840 1550 0 0 {name=l_RFYn_M sig_type=std_logic lab=B}
C {lab_pin.sym} 820 1520 0 1 {name=l_RFYn_B sig_type=std_logic lab=VSS}
T {feedback unit, equal to the input unit:
density = g (X-Y)/(X+Y)} 690 1565 0 0 0.13 0.13 {}
