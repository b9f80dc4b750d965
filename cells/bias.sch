v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {bias: reference mirror and common-mode dividers} -1600 -400 0 0 0.6 0.6 {}
C {iopin.sym} -1600 -280 0 0 {name=p1 lab=VDD}
C {iopin.sym} -1600 -240 0 0 {name=p2 lab=VSS}
C {ipin.sym} -1600 -200 0 0 {name=p3 lab=ibias}
C {opin.sym} -1600 -160 0 0 {name=p4 lab=ib1}
C {opin.sym} -1600 -120 0 0 {name=p5 lab=ib2}
C {opin.sym} -1600 -80 0 0 {name=p6 lab=ibc}
C {opin.sym} -1600 -40 0 0 {name=p7 lab=vcm1}
C {opin.sym} -1600 0 0 0 {name=p8 lab=vcm2}
T {Reference mirror} -1100 -200 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} -840 -100 0 0 {name=MN0 W=4 L=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -820 -130 0 0 {name=l_MN0_D sig_type=std_logic lab=ibias}
C {lab_pin.sym} -860 -100 0 1 {name=l_MN0_G sig_type=std_logic lab=ibias}
C {lab_pin.sym} -820 -70 0 0 {name=l_MN0_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} -820 -100 0 0 {name=l_MN0_B sig_type=std_logic lab=VSS}
T {diode; L = 4 um for output resistance and
matching, Vov about 0.2 V at 10 uA} -990 -55 0 0 0.13 0.13 {}
C {sky130_fd_pr/nfet_01v8.sym} -420 -100 0 0 {name=MN1 W=4 L=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -400 -130 0 0 {name=l_MN1_D sig_type=std_logic lab=ib1}
C {lab_pin.sym} -440 -100 0 1 {name=l_MN1_G sig_type=std_logic lab=ibias}
C {lab_pin.sym} -400 -70 0 0 {name=l_MN1_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} -400 -100 0 0 {name=l_MN1_B sig_type=std_logic lab=VSS}
T {1:1 copy, 10 uA for ota1; same unit as the
diode} -570 -55 0 0 0.13 0.13 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=MN2 W=4 L=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l_MN2_D sig_type=std_logic lab=ib2}
C {lab_pin.sym} -20 -100 0 1 {name=l_MN2_G sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 -70 0 0 {name=l_MN2_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -100 0 0 {name=l_MN2_B sig_type=std_logic lab=VSS}
T {1:1 copy, 10 uA for ota2} -150 -55 0 0 0.13 0.13 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 -100 0 0 {name=MN3 W=2 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 -130 0 0 {name=l_MN3_D sig_type=std_logic lab=ibc}
C {lab_pin.sym} 400 -100 0 1 {name=l_MN3_G sig_type=std_logic lab=ibias}
C {lab_pin.sym} 440 -70 0 0 {name=l_MN3_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 -100 0 0 {name=l_MN3_B sig_type=std_logic lab=VSS}
T {half the unit: 5 uA for the comparator preamp} 270 -55 0 0 0.13 0.13 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 -100 0 0 {name=C0 W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 840 -130 0 0 {name=l_C0_c0 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 840 -70 0 0 {name=l_C0_c1 sig_type=std_logic lab=VSS}
T {0.8 pF on the mirror gate: filters the diode's
noise well below the loop bandwidth} 690 -55 0 0 0.13 0.13 {}
T {Divider: vcm1 = 0.55 VDD, vcm2 = VDD/2} -1100 220 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po_0p69.sym} -1260 320 0 0 {name=RA1 L=41.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} -1260 290 0 0 {name=l_RA1_P sig_type=std_logic lab=VDD}
C {lab_pin.sym} -1260 350 0 0 {name=l_RA1_M sig_type=std_logic lab=ra1}
C {lab_pin.sym} -1280 320 0 1 {name=l_RA1_B sig_type=std_logic lab=VSS}
T {unit of about 20 kOhm (60 squares at 0.69 um);
the divider's ratio comes from repeated units} -1410 365 0 0 0.13 0.13 {}
C {sky130_fd_pr/res_high_po_0p69.sym} -840 320 0 0 {name=RA2 L=41.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} -840 290 0 0 {name=l_RA2_P sig_type=std_logic lab=ra1}
C {lab_pin.sym} -840 350 0 0 {name=l_RA2_M sig_type=std_logic lab=ra2}
C {lab_pin.sym} -860 320 0 1 {name=l_RA2_B sig_type=std_logic lab=VSS}
T {unit} -990 365 0 0 0.13 0.13 {}
C {sky130_fd_pr/res_high_po_0p69.sym} -420 320 0 0 {name=RA3 L=41.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} -420 290 0 0 {name=l_RA3_P sig_type=std_logic lab=ra2}
C {lab_pin.sym} -420 350 0 0 {name=l_RA3_M sig_type=std_logic lab=ra3}
C {lab_pin.sym} -440 320 0 1 {name=l_RA3_B sig_type=std_logic lab=VSS}
T {unit} -570 365 0 0 0.13 0.13 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 320 0 0 {name=RA4 L=41.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 0 290 0 0 {name=l_RA4_P sig_type=std_logic lab=ra3}
C {lab_pin.sym} 0 350 0 0 {name=l_RA4_M sig_type=std_logic lab=ra4}
C {lab_pin.sym} -20 320 0 1 {name=l_RA4_B sig_type=std_logic lab=VSS}
T {unit} -150 365 0 0 0.13 0.13 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 420 320 0 0 {name=RA5 L=41.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 420 290 0 0 {name=l_RA5_P sig_type=std_logic lab=ra4}
C {lab_pin.sym} 420 350 0 0 {name=l_RA5_M sig_type=std_logic lab=ra5}
C {lab_pin.sym} 400 320 0 1 {name=l_RA5_B sig_type=std_logic lab=VSS}
T {unit} 270 365 0 0 0.13 0.13 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 840 320 0 0 {name=RA6 L=41.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 840 290 0 0 {name=l_RA6_P sig_type=std_logic lab=ra5}
C {lab_pin.sym} 840 350 0 0 {name=l_RA6_M sig_type=std_logic lab=ra6}
C {lab_pin.sym} 820 320 0 1 {name=l_RA6_B sig_type=std_logic lab=VSS}
T {unit} 690 365 0 0 0.13 0.13 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1260 320 0 0 {name=RA7 L=41.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1260 290 0 0 {name=l_RA7_P sig_type=std_logic lab=ra6}
C {lab_pin.sym} 1260 350 0 0 {name=l_RA7_M sig_type=std_logic lab=ra7}
C {lab_pin.sym} 1240 320 0 1 {name=l_RA7_B sig_type=std_logic lab=VSS}
T {unit} 1110 365 0 0 0.13 0.13 {}
C {sky130_fd_pr/res_high_po_0p69.sym} -1260 580 0 0 {name=RA8 L=41.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} -1260 550 0 0 {name=l_RA8_P sig_type=std_logic lab=ra7}
C {lab_pin.sym} -1260 610 0 0 {name=l_RA8_M sig_type=std_logic lab=ra8}
C {lab_pin.sym} -1280 580 0 1 {name=l_RA8_B sig_type=std_logic lab=VSS}
T {unit} -1410 625 0 0 0.13 0.13 {}
C {sky130_fd_pr/res_high_po_0p69.sym} -840 580 0 0 {name=RA9 L=41.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} -840 550 0 0 {name=l_RA9_P sig_type=std_logic lab=ra8}
C {lab_pin.sym} -840 610 0 0 {name=l_RA9_M sig_type=std_logic lab=vcm1}
C {lab_pin.sym} -860 580 0 1 {name=l_RA9_B sig_type=std_logic lab=VSS}
T {unit: 9 units from VDD give vcm1 = 0.55 VDD} -990 625 0 0 0.13 0.13 {}
C {sky130_fd_pr/res_high_po_0p69.sym} -420 580 0 0 {name=RB1 L=41.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} -420 550 0 0 {name=l_RB1_P sig_type=std_logic lab=vcm1}
C {lab_pin.sym} -420 610 0 0 {name=l_RB1_M sig_type=std_logic lab=vcm2}
C {lab_pin.sym} -440 580 0 1 {name=l_RB1_B sig_type=std_logic lab=VSS}
T {one unit between vcm1 and vcm2 (0.05 VDD)} -570 625 0 0 0.13 0.13 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 580 0 0 {name=C1 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 550 0 0 {name=l_C1_c0 sig_type=std_logic lab=vcm1}
C {lab_pin.sym} 0 610 0 0 {name=l_C1_c1 sig_type=std_logic lab=VSS}
T {1.8 pF: with the divider's 100 kOhm a 0.9 MHz
pole, keeps clock kicks off vcm1} -150 625 0 0 0.13 0.13 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 580 0 0 {name=C2 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 420 550 0 0 {name=l_C2_c0 sig_type=std_logic lab=vcm2}
C {lab_pin.sym} 420 610 0 0 {name=l_C2_c1 sig_type=std_logic lab=VSS}
T {1.8 pF, the same for vcm2} 270 625 0 0 0.13 0.13 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 840 580 0 0 {name=RC1 L=41.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 840 550 0 0 {name=l_RC1_P sig_type=std_logic lab=vcm2}
C {lab_pin.sym} 840 610 0 0 {name=l_RC1_M sig_type=std_logic lab=rc1}
C {lab_pin.sym} 820 580 0 1 {name=l_RC1_B sig_type=std_logic lab=VSS}
T {unit} 690 625 0 0 0.13 0.13 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1260 580 0 0 {name=RC2 L=41.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1260 550 0 0 {name=l_RC2_P sig_type=std_logic lab=rc1}
C {lab_pin.sym} 1260 610 0 0 {name=l_RC2_M sig_type=std_logic lab=rc2}
C {lab_pin.sym} 1240 580 0 1 {name=l_RC2_B sig_type=std_logic lab=VSS}
T {unit} 1110 625 0 0 0.13 0.13 {}
C {sky130_fd_pr/res_high_po_0p69.sym} -1470 840 0 0 {name=RC3 L=41.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} -1470 810 0 0 {name=l_RC3_P sig_type=std_logic lab=rc2}
C {lab_pin.sym} -1470 870 0 0 {name=l_RC3_M sig_type=std_logic lab=rc3}
C {lab_pin.sym} -1490 840 0 1 {name=l_RC3_B sig_type=std_logic lab=VSS}
T {unit} -1620 885 0 0 0.13 0.13 {}
C {sky130_fd_pr/res_high_po_0p69.sym} -1050 840 0 0 {name=RC4 L=41.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} -1050 810 0 0 {name=l_RC4_P sig_type=std_logic lab=rc3}
C {lab_pin.sym} -1050 870 0 0 {name=l_RC4_M sig_type=std_logic lab=rc4}
C {lab_pin.sym} -1070 840 0 1 {name=l_RC4_B sig_type=std_logic lab=VSS}
T {unit} -1200 885 0 0 0.13 0.13 {}
C {sky130_fd_pr/res_high_po_0p69.sym} -630 840 0 0 {name=RC5 L=41.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} -630 810 0 0 {name=l_RC5_P sig_type=std_logic lab=rc4}
C {lab_pin.sym} -630 870 0 0 {name=l_RC5_M sig_type=std_logic lab=rc5}
C {lab_pin.sym} -650 840 0 1 {name=l_RC5_B sig_type=std_logic lab=VSS}
T {unit} -780 885 0 0 0.13 0.13 {}
C {sky130_fd_pr/res_high_po_0p69.sym} -210 840 0 0 {name=RC6 L=41.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} -210 810 0 0 {name=l_RC6_P sig_type=std_logic lab=rc5}
C {lab_pin.sym} -210 870 0 0 {name=l_RC6_M sig_type=std_logic lab=rc6}
C {lab_pin.sym} -230 840 0 1 {name=l_RC6_B sig_type=std_logic lab=VSS}
T {unit} -360 885 0 0 0.13 0.13 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 210 840 0 0 {name=RC7 L=41.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 210 810 0 0 {name=l_RC7_P sig_type=std_logic lab=rc6}
C {lab_pin.sym} 210 870 0 0 {name=l_RC7_M sig_type=std_logic lab=rc7}
C {lab_pin.sym} 190 840 0 1 {name=l_RC7_B sig_type=std_logic lab=VSS}
T {unit} 60 885 0 0 0.13 0.13 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 630 840 0 0 {name=RC8 L=41.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 630 810 0 0 {name=l_RC8_P sig_type=std_logic lab=rc7}
C {lab_pin.sym} 630 870 0 0 {name=l_RC8_M sig_type=std_logic lab=rc8}
C {lab_pin.sym} 610 840 0 1 {name=l_RC8_B sig_type=std_logic lab=VSS}
T {unit} 480 885 0 0 0.13 0.13 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1050 840 0 0 {name=RC9 L=41.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1050 810 0 0 {name=l_RC9_P sig_type=std_logic lab=rc8}
C {lab_pin.sym} 1050 870 0 0 {name=l_RC9_M sig_type=std_logic lab=rc9}
C {lab_pin.sym} 1030 840 0 1 {name=l_RC9_B sig_type=std_logic lab=VSS}
T {unit} 900 885 0 0 0.13 0.13 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1470 840 0 0 {name=RC10 L=41.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1470 810 0 0 {name=l_RC10_P sig_type=std_logic lab=rc9}
C {lab_pin.sym} 1470 870 0 0 {name=l_RC10_M sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1450 840 0 1 {name=l_RC10_B sig_type=std_logic lab=VSS}
T {unit: 10 units to VSS give vcm2 = VDD/2} 1320 885 0 0 0.13 0.13 {}
