v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {comp: preamplifier, StrongARM latch and SR latch} -1600 -400 0 0 0.6 0.6 {}
C {ipin.sym} -1600 -280 0 0 {name=p1 lab=out2p}
C {ipin.sym} -1600 -240 0 0 {name=p2 lab=out2n}
C {ipin.sym} -1600 -200 0 0 {name=p3 lab=clk_cmp}
C {opin.sym} -1600 -160 0 0 {name=p4 lab=cmp}
C {iopin.sym} -1600 -120 0 0 {name=p5 lab=ibc}
C {iopin.sym} -1600 -80 0 0 {name=p6 lab=VDD}
C {iopin.sym} -1600 -40 0 0 {name=p7 lab=VSS}
T {Bias} -1100 -200 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -420 -100 0 0 {name=MPD W=4 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -400 -70 0 0 {name=l_MPD_D sig_type=std_logic lab=ibc}
C {lab_pin.sym} -440 -100 0 1 {name=l_MPD_G sig_type=std_logic lab=ibc}
C {lab_pin.sym} -400 -130 0 0 {name=l_MPD_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} -400 -100 0 0 {name=l_MPD_B sig_type=std_logic lab=VDD}
T {the PMOS diode: 5 uA at 1.25 uA/um, as in ota2} -570 -55 0 0 0.13 0.13 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MPB W=4 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -70 0 0 {name=l_MPB_D sig_type=std_logic lab=nb}
C {lab_pin.sym} -20 -100 0 1 {name=l_MPB_G sig_type=std_logic lab=ibc}
C {lab_pin.sym} 20 -130 0 0 {name=l_MPB_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -100 0 0 {name=l_MPB_B sig_type=std_logic lab=VDD}
T {1:1 copy into the NMOS diode} -150 -55 0 0 0.13 0.13 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 -100 0 0 {name=MND W=10 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 -130 0 0 {name=l_MND_D sig_type=std_logic lab=nb}
C {lab_pin.sym} 400 -100 0 1 {name=l_MND_G sig_type=std_logic lab=nb}
C {lab_pin.sym} 440 -70 0 0 {name=l_MND_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 -100 0 0 {name=l_MND_B sig_type=std_logic lab=VSS}
T {NMOS diode at 0.5 uA/um: weak inversion, low
Vdsat for the tail} 270 -55 0 0 0.13 0.13 {}
T {Preamplifier} -1100 220 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po_1p41.sym} -420 320 0 0 {name=RLP L=172 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} -420 290 0 0 {name=l_RLP_P sig_type=std_logic lab=VDD}
C {lab_pin.sym} -420 350 0 0 {name=l_RLP_M sig_type=std_logic lab=pap}
C {lab_pin.sym} -440 320 0 1 {name=l_RLP_B sig_type=std_logic lab=VSS}
T {40 kOhm load (1.41 x 172 um): gain gm R about
10, 0.4 V drop, pole near 100 MHz on the
latch's gates} -570 365 0 0 0.13 0.13 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 420 320 0 1 {name=RLN L=172 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 420 290 0 0 {name=l_RLN_P sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 350 0 0 {name=l_RLN_M sig_type=std_logic lab=pan}
C {lab_pin.sym} 440 320 0 0 {name=l_RLN_B sig_type=std_logic lab=VSS}
T {the other load} 270 365 0 0 0.13 0.13 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -420 580 0 0 {name=MA1 W=20 L=0.5 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -400 550 0 0 {name=l_MA1_D sig_type=std_logic lab=pan}
C {lab_pin.sym} -440 580 0 1 {name=l_MA1_G sig_type=std_logic lab=out2p}
C {lab_pin.sym} -400 610 0 0 {name=l_MA1_S sig_type=std_logic lab=atail}
C {lab_pin.sym} -400 580 0 0 {name=l_MA1_B sig_type=std_logic lab=VSS}
T {lvt pair near weak inversion: gm about 270 uS
at 10 uA, low Vgs for the tail; W L = 10 um2
for about 2 mV sigma(Vt)} -570 625 0 0 0.13 0.13 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 580 0 0 {name=MAT W=40 L=1 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 550 0 0 {name=l_MAT_D sig_type=std_logic lab=atail}
C {lab_pin.sym} -20 580 0 1 {name=l_MAT_G sig_type=std_logic lab=nb}
C {lab_pin.sym} 20 610 0 0 {name=l_MAT_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 580 0 0 {name=l_MAT_B sig_type=std_logic lab=VSS}
T {tail, 20 uA (4x the diode): Vds about 0.12 V
at ss_cold with the 0.81 V input CM} -150 625 0 0 0.13 0.13 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 580 0 1 {name=MA2 W=20 L=0.5 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 400 550 0 1 {name=l_MA2_D sig_type=std_logic lab=pap}
C {lab_pin.sym} 440 580 0 0 {name=l_MA2_G sig_type=std_logic lab=out2n}
C {lab_pin.sym} 400 610 0 1 {name=l_MA2_S sig_type=std_logic lab=atail}
C {lab_pin.sym} 400 580 0 1 {name=l_MA2_B sig_type=std_logic lab=VSS}
T {the other half; pap - pan = +gain (out2p -
out2n)} 270 625 0 0 0.13 0.13 {}
T {Clock driver} -1100 900 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} -630 1000 0 0 {name=MK1N W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -610 970 0 0 {name=l_MK1N_D sig_type=std_logic lab=clkb}
C {lab_pin.sym} -650 1000 0 1 {name=l_MK1N_G sig_type=std_logic lab=clk_cmp}
C {lab_pin.sym} -610 1030 0 0 {name=l_MK1N_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} -610 1000 0 0 {name=l_MK1N_B sig_type=std_logic lab=VSS}
T {first inverter, minimum: the only load on
clk_cmp} -780 1045 0 0 0.13 0.13 {}
C {sky130_fd_pr/pfet_01v8.sym} -210 1000 0 0 {name=MK1P W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -190 1030 0 0 {name=l_MK1P_D sig_type=std_logic lab=clkb}
C {lab_pin.sym} -230 1000 0 1 {name=l_MK1P_G sig_type=std_logic lab=clk_cmp}
C {lab_pin.sym} -190 970 0 0 {name=l_MK1P_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} -190 1000 0 0 {name=l_MK1P_B sig_type=std_logic lab=VDD}
T {2:1 for the hole mobility} -360 1045 0 0 0.13 0.13 {}
C {sky130_fd_pr/nfet_01v8.sym} 210 1000 0 0 {name=MK2N W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 230 970 0 0 {name=l_MK2N_D sig_type=std_logic lab=clkd}
C {lab_pin.sym} 190 1000 0 1 {name=l_MK2N_G sig_type=std_logic lab=clkb}
C {lab_pin.sym} 230 1030 0 0 {name=l_MK2N_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 230 1000 0 0 {name=l_MK2N_B sig_type=std_logic lab=VSS}
T {second inverter: drives the latch tail and
four precharge gates} 60 1045 0 0 0.13 0.13 {}
C {sky130_fd_pr/pfet_01v8.sym} 630 1000 0 0 {name=MK2P W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 650 1030 0 0 {name=l_MK2P_D sig_type=std_logic lab=clkd}
C {lab_pin.sym} 610 1000 0 1 {name=l_MK2P_G sig_type=std_logic lab=clkb}
C {lab_pin.sym} 650 970 0 0 {name=l_MK2P_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 650 1000 0 0 {name=l_MK2P_B sig_type=std_logic lab=VDD}
T {2:1} 480 1045 0 0 0.13 0.13 {}
T {StrongARM latch} -1100 1320 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -840 1420 0 0 {name=MR1 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -820 1450 0 0 {name=l_MR1_D sig_type=std_logic lab=q1}
C {lab_pin.sym} -860 1420 0 1 {name=l_MR1_G sig_type=std_logic lab=clkd}
C {lab_pin.sym} -820 1390 0 0 {name=l_MR1_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} -820 1420 0 0 {name=l_MR1_B sig_type=std_logic lab=VDD}
T {precharge q1 high} -990 1465 0 0 0.13 0.13 {}
C {sky130_fd_pr/pfet_01v8.sym} -420 1420 0 0 {name=MR3 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -400 1450 0 0 {name=l_MR3_D sig_type=std_logic lab=d1}
C {lab_pin.sym} -440 1420 0 1 {name=l_MR3_G sig_type=std_logic lab=clkd}
C {lab_pin.sym} -400 1390 0 0 {name=l_MR3_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} -400 1420 0 0 {name=l_MR3_B sig_type=std_logic lab=VDD}
T {precharge d1: no memory of the last decision} -570 1465 0 0 0.13 0.13 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1420 0 1 {name=MR4 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 1450 0 1 {name=l_MR4_D sig_type=std_logic lab=d2}
C {lab_pin.sym} 440 1420 0 0 {name=l_MR4_G sig_type=std_logic lab=clkd}
C {lab_pin.sym} 400 1390 0 1 {name=l_MR4_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 1420 0 1 {name=l_MR4_B sig_type=std_logic lab=VDD}
T {precharge d2} 270 1465 0 0 0.13 0.13 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 1420 0 1 {name=MR2 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1450 0 1 {name=l_MR2_D sig_type=std_logic lab=q2}
C {lab_pin.sym} 860 1420 0 0 {name=l_MR2_G sig_type=std_logic lab=clkd}
C {lab_pin.sym} 820 1390 0 1 {name=l_MR2_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 1420 0 1 {name=l_MR2_B sig_type=std_logic lab=VDD}
T {precharge q2 high} 690 1465 0 0 0.13 0.13 {}
C {sky130_fd_pr/pfet_01v8.sym} -420 1680 0 0 {name=MP1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -400 1710 0 0 {name=l_MP1_D sig_type=std_logic lab=q1}
C {lab_pin.sym} -440 1680 0 1 {name=l_MP1_G sig_type=std_logic lab=q2}
C {lab_pin.sym} -400 1650 0 0 {name=l_MP1_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} -400 1680 0 0 {name=l_MP1_B sig_type=std_logic lab=VDD}
T {cross-coupled PMOS} -570 1725 0 0 0.13 0.13 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1680 0 1 {name=MP2 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 1710 0 1 {name=l_MP2_D sig_type=std_logic lab=q2}
C {lab_pin.sym} 440 1680 0 0 {name=l_MP2_G sig_type=std_logic lab=q1}
C {lab_pin.sym} 400 1650 0 1 {name=l_MP2_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 1680 0 1 {name=l_MP2_B sig_type=std_logic lab=VDD}
T {cross-coupled PMOS} 270 1725 0 0 0.13 0.13 {}
C {sky130_fd_pr/nfet_01v8.sym} -420 1940 0 0 {name=MN1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -400 1910 0 0 {name=l_MN1_D sig_type=std_logic lab=q1}
C {lab_pin.sym} -440 1940 0 1 {name=l_MN1_G sig_type=std_logic lab=q2}
C {lab_pin.sym} -400 1970 0 0 {name=l_MN1_S sig_type=std_logic lab=d1}
C {lab_pin.sym} -400 1940 0 0 {name=l_MN1_B sig_type=std_logic lab=VSS}
T {cross-coupled NMOS} -570 1985 0 0 0.13 0.13 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1940 0 1 {name=MN2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 1910 0 1 {name=l_MN2_D sig_type=std_logic lab=q2}
C {lab_pin.sym} 440 1940 0 0 {name=l_MN2_G sig_type=std_logic lab=q1}
C {lab_pin.sym} 400 1970 0 1 {name=l_MN2_S sig_type=std_logic lab=d2}
C {lab_pin.sym} 400 1940 0 1 {name=l_MN2_B sig_type=std_logic lab=VSS}
T {cross-coupled NMOS} 270 1985 0 0 0.13 0.13 {}
C {sky130_fd_pr/nfet_01v8.sym} -420 2200 0 0 {name=ML1 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -400 2170 0 0 {name=l_ML1_D sig_type=std_logic lab=d1}
C {lab_pin.sym} -440 2200 0 1 {name=l_ML1_G sig_type=std_logic lab=pap}
C {lab_pin.sym} -400 2230 0 0 {name=l_ML1_S sig_type=std_logic lab=ltail}
C {lab_pin.sym} -400 2200 0 0 {name=l_ML1_B sig_type=std_logic lab=VSS}
T {latch input: pap higher pulls d1 and then q1
down first} -570 2245 0 0 0.13 0.13 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2200 0 0 {name=MLT W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2170 0 0 {name=l_MLT_D sig_type=std_logic lab=ltail}
C {lab_pin.sym} -20 2200 0 1 {name=l_MLT_G sig_type=std_logic lab=clkd}
C {lab_pin.sym} 20 2230 0 0 {name=l_MLT_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 2200 0 0 {name=l_MLT_B sig_type=std_logic lab=VSS}
T {clocked tail: strong, so the pair integrates
fast} -150 2245 0 0 0.13 0.13 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 2200 0 1 {name=ML2 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 2170 0 1 {name=l_ML2_D sig_type=std_logic lab=d2}
C {lab_pin.sym} 440 2200 0 0 {name=l_ML2_G sig_type=std_logic lab=pan}
C {lab_pin.sym} 400 2230 0 1 {name=l_ML2_S sig_type=std_logic lab=ltail}
C {lab_pin.sym} 400 2200 0 1 {name=l_ML2_B sig_type=std_logic lab=VSS}
T {the other latch input} 270 2245 0 0 0.13 0.13 {}
T {Output buffers} -1100 2520 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} -1470 2620 0 0 {name=MB1N W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1450 2590 0 0 {name=l_MB1N_D sig_type=std_logic lab=b1}
C {lab_pin.sym} -1490 2620 0 1 {name=l_MB1N_G sig_type=std_logic lab=q1}
C {lab_pin.sym} -1450 2650 0 0 {name=l_MB1N_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1450 2620 0 0 {name=l_MB1N_B sig_type=std_logic lab=VSS}
T {first inverter on q1: minimum, fixed load, the
same on q2} -1620 2665 0 0 0.13 0.13 {}
C {sky130_fd_pr/pfet_01v8.sym} -1050 2620 0 0 {name=MB1P W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1030 2650 0 0 {name=l_MB1P_D sig_type=std_logic lab=b1}
C {lab_pin.sym} -1070 2620 0 1 {name=l_MB1P_G sig_type=std_logic lab=q1}
C {lab_pin.sym} -1030 2590 0 0 {name=l_MB1P_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} -1030 2620 0 0 {name=l_MB1P_B sig_type=std_logic lab=VDD}
T {small PMOS: q1 is precharged high, b1 only has
to rise} -1200 2665 0 0 0.13 0.13 {}
C {sky130_fd_pr/nfet_01v8.sym} -630 2620 0 0 {name=MC1N W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -610 2590 0 0 {name=l_MC1N_D sig_type=std_logic lab=r1}
C {lab_pin.sym} -650 2620 0 1 {name=l_MC1N_G sig_type=std_logic lab=b1}
C {lab_pin.sym} -610 2650 0 0 {name=l_MC1N_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} -610 2620 0 0 {name=l_MC1N_B sig_type=std_logic lab=VSS}
T {second inverter: r1 follows q1 and drives the
NAND latch} -780 2665 0 0 0.13 0.13 {}
C {sky130_fd_pr/pfet_01v8.sym} -210 2620 0 0 {name=MC1P W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -190 2650 0 0 {name=l_MC1P_D sig_type=std_logic lab=r1}
C {lab_pin.sym} -230 2620 0 1 {name=l_MC1P_G sig_type=std_logic lab=b1}
C {lab_pin.sym} -190 2590 0 0 {name=l_MC1P_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} -190 2620 0 0 {name=l_MC1P_B sig_type=std_logic lab=VDD}
T {2:1} -360 2665 0 0 0.13 0.13 {}
C {sky130_fd_pr/pfet_01v8.sym} 210 2620 0 0 {name=MC2P W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 230 2650 0 0 {name=l_MC2P_D sig_type=std_logic lab=r2}
C {lab_pin.sym} 190 2620 0 1 {name=l_MC2P_G sig_type=std_logic lab=b2}
C {lab_pin.sym} 230 2590 0 0 {name=l_MC2P_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 230 2620 0 0 {name=l_MC2P_B sig_type=std_logic lab=VDD}
T {2:1} 60 2665 0 0 0.13 0.13 {}
C {sky130_fd_pr/nfet_01v8.sym} 630 2620 0 0 {name=MC2N W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 650 2590 0 0 {name=l_MC2N_D sig_type=std_logic lab=r2}
C {lab_pin.sym} 610 2620 0 1 {name=l_MC2N_G sig_type=std_logic lab=b2}
C {lab_pin.sym} 650 2650 0 0 {name=l_MC2N_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 650 2620 0 0 {name=l_MC2N_B sig_type=std_logic lab=VSS}
T {second inverter: r2 follows q2} 480 2665 0 0 0.13 0.13 {}
C {sky130_fd_pr/pfet_01v8.sym} 1050 2620 0 0 {name=MB2P W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1070 2650 0 0 {name=l_MB2P_D sig_type=std_logic lab=b2}
C {lab_pin.sym} 1030 2620 0 1 {name=l_MB2P_G sig_type=std_logic lab=q2}
C {lab_pin.sym} 1070 2590 0 0 {name=l_MB2P_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1070 2620 0 0 {name=l_MB2P_B sig_type=std_logic lab=VDD}
T {the same} 900 2665 0 0 0.13 0.13 {}
C {sky130_fd_pr/nfet_01v8.sym} 1470 2620 0 0 {name=MB2N W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1490 2590 0 0 {name=l_MB2N_D sig_type=std_logic lab=b2}
C {lab_pin.sym} 1450 2620 0 1 {name=l_MB2N_G sig_type=std_logic lab=q2}
C {lab_pin.sym} 1490 2650 0 0 {name=l_MB2N_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1490 2620 0 0 {name=l_MB2N_B sig_type=std_logic lab=VSS}
T {first inverter on q2, equal to that on q1} 1320 2665 0 0 0.13 0.13 {}
T {NAND SR latch} -1100 2940 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -630 3040 0 0 {name=MS1PA W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -610 3070 0 0 {name=l_MS1PA_D sig_type=std_logic lab=Q}
C {lab_pin.sym} -650 3040 0 1 {name=l_MS1PA_G sig_type=std_logic lab=r1}
C {lab_pin.sym} -610 3010 0 0 {name=l_MS1PA_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} -610 3040 0 0 {name=l_MS1PA_B sig_type=std_logic lab=VDD}
T {parallel PMOS} -780 3085 0 0 0.13 0.13 {}
C {sky130_fd_pr/pfet_01v8.sym} -210 3040 0 0 {name=MS1PB W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -190 3070 0 0 {name=l_MS1PB_D sig_type=std_logic lab=Q}
C {lab_pin.sym} -230 3040 0 1 {name=l_MS1PB_G sig_type=std_logic lab=QB}
C {lab_pin.sym} -190 3010 0 0 {name=l_MS1PB_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} -190 3040 0 0 {name=l_MS1PB_B sig_type=std_logic lab=VDD}
T {parallel PMOS} -360 3085 0 0 0.13 0.13 {}
C {sky130_fd_pr/nfet_01v8.sym} 210 3040 0 0 {name=MS1NA W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 230 3010 0 0 {name=l_MS1NA_D sig_type=std_logic lab=Q}
C {lab_pin.sym} 190 3040 0 1 {name=l_MS1NA_G sig_type=std_logic lab=r1}
C {lab_pin.sym} 230 3070 0 0 {name=l_MS1NA_S sig_type=std_logic lab=s1}
C {lab_pin.sym} 230 3040 0 0 {name=l_MS1NA_B sig_type=std_logic lab=VSS}
T {NAND(r1, QB): series NMOS} 60 3085 0 0 0.13 0.13 {}
C {sky130_fd_pr/nfet_01v8.sym} 630 3040 0 0 {name=MS1NB W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 650 3010 0 0 {name=l_MS1NB_D sig_type=std_logic lab=s1}
C {lab_pin.sym} 610 3040 0 1 {name=l_MS1NB_G sig_type=std_logic lab=QB}
C {lab_pin.sym} 650 3070 0 0 {name=l_MS1NB_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 650 3040 0 0 {name=l_MS1NB_B sig_type=std_logic lab=VSS}
T {series NMOS} 480 3085 0 0 0.13 0.13 {}
C {sky130_fd_pr/pfet_01v8.sym} -630 3300 0 0 {name=MS2PA W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -610 3330 0 0 {name=l_MS2PA_D sig_type=std_logic lab=QB}
C {lab_pin.sym} -650 3300 0 1 {name=l_MS2PA_G sig_type=std_logic lab=r2}
C {lab_pin.sym} -610 3270 0 0 {name=l_MS2PA_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} -610 3300 0 0 {name=l_MS2PA_B sig_type=std_logic lab=VDD}
T {parallel PMOS} -780 3345 0 0 0.13 0.13 {}
C {sky130_fd_pr/pfet_01v8.sym} -210 3300 0 0 {name=MS2PB W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -190 3330 0 0 {name=l_MS2PB_D sig_type=std_logic lab=QB}
C {lab_pin.sym} -230 3300 0 1 {name=l_MS2PB_G sig_type=std_logic lab=Q}
C {lab_pin.sym} -190 3270 0 0 {name=l_MS2PB_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} -190 3300 0 0 {name=l_MS2PB_B sig_type=std_logic lab=VDD}
T {parallel PMOS} -360 3345 0 0 0.13 0.13 {}
C {sky130_fd_pr/nfet_01v8.sym} 210 3300 0 0 {name=MS2NA W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 230 3270 0 0 {name=l_MS2NA_D sig_type=std_logic lab=QB}
C {lab_pin.sym} 190 3300 0 1 {name=l_MS2NA_G sig_type=std_logic lab=r2}
C {lab_pin.sym} 230 3330 0 0 {name=l_MS2NA_S sig_type=std_logic lab=s2}
C {lab_pin.sym} 230 3300 0 0 {name=l_MS2NA_B sig_type=std_logic lab=VSS}
T {NAND(r2, Q): series NMOS} 60 3345 0 0 0.13 0.13 {}
C {sky130_fd_pr/nfet_01v8.sym} 630 3300 0 0 {name=MS2NB W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 650 3270 0 0 {name=l_MS2NB_D sig_type=std_logic lab=s2}
C {lab_pin.sym} 610 3300 0 1 {name=l_MS2NB_G sig_type=std_logic lab=Q}
C {lab_pin.sym} 650 3330 0 0 {name=l_MS2NB_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 650 3300 0 0 {name=l_MS2NB_B sig_type=std_logic lab=VSS}
T {series NMOS} 480 3345 0 0 0.13 0.13 {}
T {Output and load match} -1100 3620 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} -630 3720 0 0 {name=MO1N W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -610 3690 0 0 {name=l_MO1N_D sig_type=std_logic lab=cmp}
C {lab_pin.sym} -650 3720 0 1 {name=l_MO1N_G sig_type=std_logic lab=QB}
C {lab_pin.sym} -610 3750 0 0 {name=l_MO1N_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} -610 3720 0 0 {name=l_MO1N_B sig_type=std_logic lab=VSS}
T {output inverter: drives the bridge or gate
that reads cmp} -780 3765 0 0 0.13 0.13 {}
C {sky130_fd_pr/pfet_01v8.sym} -210 3720 0 0 {name=MO1P W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -190 3750 0 0 {name=l_MO1P_D sig_type=std_logic lab=cmp}
C {lab_pin.sym} -230 3720 0 1 {name=l_MO1P_G sig_type=std_logic lab=QB}
C {lab_pin.sym} -190 3690 0 0 {name=l_MO1P_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} -190 3720 0 0 {name=l_MO1P_B sig_type=std_logic lab=VDD}
T {2:1} -360 3765 0 0 0.13 0.13 {}
C {sky130_fd_pr/nfet_01v8.sym} 210 3720 0 0 {name=MO2N W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 230 3690 0 0 {name=l_MO2N_D sig_type=std_logic lab=qd}
C {lab_pin.sym} 190 3720 0 1 {name=l_MO2N_G sig_type=std_logic lab=Q}
C {lab_pin.sym} 230 3750 0 0 {name=l_MO2N_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 230 3720 0 0 {name=l_MO2N_B sig_type=std_logic lab=VSS}
T {dummy inverter on Q: the same load as on QB} 60 3765 0 0 0.13 0.13 {}
C {sky130_fd_pr/pfet_01v8.sym} 630 3720 0 0 {name=MO2P W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 650 3750 0 0 {name=l_MO2P_D sig_type=std_logic lab=qd}
C {lab_pin.sym} 610 3720 0 1 {name=l_MO2P_G sig_type=std_logic lab=Q}
C {lab_pin.sym} 650 3690 0 0 {name=l_MO2P_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 650 3720 0 0 {name=l_MO2P_B sig_type=std_logic lab=VDD}
T {2:1} 480 3765 0 0 0.13 0.13 {}
T {Wire loads} -1100 4040 0 0 0.4 0.4 {}
C {capa.sym} -210 4140 0 0 {name=Cw_out2p m=1 value=30f}
C {lab_pin.sym} -210 4110 0 0 {name=l_Cw_out2p_p sig_type=std_logic lab=out2p}
C {lab_pin.sym} -210 4170 0 0 {name=l_Cw_out2p_m sig_type=std_logic lab=VSS}
T {comparator input routing from out2} -360 4185 0 0 0.13 0.13 {}
C {capa.sym} 210 4140 0 0 {name=Cw_out2n m=1 value=30f}
C {lab_pin.sym} 210 4110 0 0 {name=l_Cw_out2n_p sig_type=std_logic lab=out2n}
C {lab_pin.sym} 210 4170 0 0 {name=l_Cw_out2n_m sig_type=std_logic lab=VSS}
T {the same, other side} 60 4185 0 0 0.13 0.13 {}
