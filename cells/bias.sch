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
C {ipin.sym} -1600 40 0 0 {name=p9 lab=rst_int}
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
T {Divider: vcm2 = VDD/2} -1100 220 0 0 0.4 0.4 {}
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
C {lab_pin.sym} -840 610 0 0 {name=l_RA9_M sig_type=std_logic lab=ra9}
C {lab_pin.sym} -860 580 0 1 {name=l_RA9_B sig_type=std_logic lab=VSS}
T {unit} -990 625 0 0 0.13 0.13 {}
C {sky130_fd_pr/res_high_po_0p69.sym} -420 580 0 0 {name=RA10 L=41.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} -420 550 0 0 {name=l_RA10_P sig_type=std_logic lab=ra9}
C {lab_pin.sym} -420 610 0 0 {name=l_RA10_M sig_type=std_logic lab=vcm2}
C {lab_pin.sym} -440 580 0 1 {name=l_RA10_B sig_type=std_logic lab=VSS}
T {unit: 10 units from VDD give vcm2 = VDD/2} -570 625 0 0 0.13 0.13 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 580 0 0 {name=RC1 L=41.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 0 550 0 0 {name=l_RC1_P sig_type=std_logic lab=vcm2}
C {lab_pin.sym} 0 610 0 0 {name=l_RC1_M sig_type=std_logic lab=rc1}
C {lab_pin.sym} -20 580 0 1 {name=l_RC1_B sig_type=std_logic lab=VSS}
T {unit} -150 625 0 0 0.13 0.13 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 420 580 0 0 {name=RC2 L=41.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 420 550 0 0 {name=l_RC2_P sig_type=std_logic lab=rc1}
C {lab_pin.sym} 420 610 0 0 {name=l_RC2_M sig_type=std_logic lab=rc2}
C {lab_pin.sym} 400 580 0 1 {name=l_RC2_B sig_type=std_logic lab=VSS}
T {unit} 270 625 0 0 0.13 0.13 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 840 580 0 0 {name=RC3 L=41.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 840 550 0 0 {name=l_RC3_P sig_type=std_logic lab=rc2}
C {lab_pin.sym} 840 610 0 0 {name=l_RC3_M sig_type=std_logic lab=rc3}
C {lab_pin.sym} 820 580 0 1 {name=l_RC3_B sig_type=std_logic lab=VSS}
T {unit} 690 625 0 0 0.13 0.13 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1260 580 0 0 {name=RC4 L=41.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1260 550 0 0 {name=l_RC4_P sig_type=std_logic lab=rc3}
C {lab_pin.sym} 1260 610 0 0 {name=l_RC4_M sig_type=std_logic lab=rc4}
C {lab_pin.sym} 1240 580 0 1 {name=l_RC4_B sig_type=std_logic lab=VSS}
T {unit} 1110 625 0 0 0.13 0.13 {}
C {sky130_fd_pr/res_high_po_0p69.sym} -1260 840 0 0 {name=RC5 L=41.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} -1260 810 0 0 {name=l_RC5_P sig_type=std_logic lab=rc4}
C {lab_pin.sym} -1260 870 0 0 {name=l_RC5_M sig_type=std_logic lab=rc5}
C {lab_pin.sym} -1280 840 0 1 {name=l_RC5_B sig_type=std_logic lab=VSS}
T {unit} -1410 885 0 0 0.13 0.13 {}
C {sky130_fd_pr/res_high_po_0p69.sym} -840 840 0 0 {name=RC6 L=41.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} -840 810 0 0 {name=l_RC6_P sig_type=std_logic lab=rc5}
C {lab_pin.sym} -840 870 0 0 {name=l_RC6_M sig_type=std_logic lab=rc6}
C {lab_pin.sym} -860 840 0 1 {name=l_RC6_B sig_type=std_logic lab=VSS}
T {unit} -990 885 0 0 0.13 0.13 {}
C {sky130_fd_pr/res_high_po_0p69.sym} -420 840 0 0 {name=RC7 L=41.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} -420 810 0 0 {name=l_RC7_P sig_type=std_logic lab=rc6}
C {lab_pin.sym} -420 870 0 0 {name=l_RC7_M sig_type=std_logic lab=rc7}
C {lab_pin.sym} -440 840 0 1 {name=l_RC7_B sig_type=std_logic lab=VSS}
T {unit} -570 885 0 0 0.13 0.13 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 840 0 0 {name=RC8 L=41.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 0 810 0 0 {name=l_RC8_P sig_type=std_logic lab=rc7}
C {lab_pin.sym} 0 870 0 0 {name=l_RC8_M sig_type=std_logic lab=rc8}
C {lab_pin.sym} -20 840 0 1 {name=l_RC8_B sig_type=std_logic lab=VSS}
T {unit} -150 885 0 0 0.13 0.13 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 420 840 0 0 {name=RC9 L=41.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 420 810 0 0 {name=l_RC9_P sig_type=std_logic lab=rc8}
C {lab_pin.sym} 420 870 0 0 {name=l_RC9_M sig_type=std_logic lab=rc9}
C {lab_pin.sym} 400 840 0 1 {name=l_RC9_B sig_type=std_logic lab=VSS}
T {unit} 270 885 0 0 0.13 0.13 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 840 840 0 0 {name=RC10 L=41.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 840 810 0 0 {name=l_RC10_P sig_type=std_logic lab=rc9}
C {lab_pin.sym} 840 870 0 0 {name=l_RC10_M sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 840 0 1 {name=l_RC10_B sig_type=std_logic lab=VSS}
T {unit: 10 units to VSS} 690 885 0 0 0.13 0.13 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 840 0 0 {name=C2 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1260 810 0 0 {name=l_C2_c0 sig_type=std_logic lab=vcm2}
C {lab_pin.sym} 1260 870 0 0 {name=l_C2_c1 sig_type=std_logic lab=VSS}
T {1.8 pF: with the divider's 100 kOhm a 0.9 MHz
pole, keeps clock kicks off vcm2} 1110 885 0 0 0.13 0.13 {}
T {Divider: vcm1 = 0.55 VDD, 0.36 VDD in reset} -1100 1100 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po_0p69.sym} -1260 1200 0 0 {name=RV1 L=41.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} -1260 1170 0 0 {name=l_RV1_P sig_type=std_logic lab=VDD}
C {lab_pin.sym} -1260 1230 0 0 {name=l_RV1_M sig_type=std_logic lab=rv1}
C {lab_pin.sym} -1280 1200 0 1 {name=l_RV1_B sig_type=std_logic lab=VSS}
T {own string: vcm2 must stay at VDD/2 while
vcm1 moves} -1410 1245 0 0 0.13 0.13 {}
C {sky130_fd_pr/res_high_po_0p69.sym} -840 1200 0 0 {name=RV2 L=41.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} -840 1170 0 0 {name=l_RV2_P sig_type=std_logic lab=rv1}
C {lab_pin.sym} -840 1230 0 0 {name=l_RV2_M sig_type=std_logic lab=rv2}
C {lab_pin.sym} -860 1200 0 1 {name=l_RV2_B sig_type=std_logic lab=VSS}
T {unit} -990 1245 0 0 0.13 0.13 {}
C {sky130_fd_pr/res_high_po_0p69.sym} -420 1200 0 0 {name=RV3 L=41.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} -420 1170 0 0 {name=l_RV3_P sig_type=std_logic lab=rv2}
C {lab_pin.sym} -420 1230 0 0 {name=l_RV3_M sig_type=std_logic lab=rv3}
C {lab_pin.sym} -440 1200 0 1 {name=l_RV3_B sig_type=std_logic lab=VSS}
T {unit} -570 1245 0 0 0.13 0.13 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 1200 0 0 {name=RV4 L=41.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 0 1170 0 0 {name=l_RV4_P sig_type=std_logic lab=rv3}
C {lab_pin.sym} 0 1230 0 0 {name=l_RV4_M sig_type=std_logic lab=rv4}
C {lab_pin.sym} -20 1200 0 1 {name=l_RV4_B sig_type=std_logic lab=VSS}
T {unit} -150 1245 0 0 0.13 0.13 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 420 1200 0 0 {name=RV5 L=41.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 420 1170 0 0 {name=l_RV5_P sig_type=std_logic lab=rv4}
C {lab_pin.sym} 420 1230 0 0 {name=l_RV5_M sig_type=std_logic lab=rv5}
C {lab_pin.sym} 400 1200 0 1 {name=l_RV5_B sig_type=std_logic lab=VSS}
T {unit} 270 1245 0 0 0.13 0.13 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 840 1200 0 0 {name=RV6 L=41.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 840 1170 0 0 {name=l_RV6_P sig_type=std_logic lab=rv5}
C {lab_pin.sym} 840 1230 0 0 {name=l_RV6_M sig_type=std_logic lab=rv6}
C {lab_pin.sym} 820 1200 0 1 {name=l_RV6_B sig_type=std_logic lab=VSS}
T {unit} 690 1245 0 0 0.13 0.13 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1260 1200 0 0 {name=RV7 L=41.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1260 1170 0 0 {name=l_RV7_P sig_type=std_logic lab=rv6}
C {lab_pin.sym} 1260 1230 0 0 {name=l_RV7_M sig_type=std_logic lab=rv7}
C {lab_pin.sym} 1240 1200 0 1 {name=l_RV7_B sig_type=std_logic lab=VSS}
T {unit} 1110 1245 0 0 0.13 0.13 {}
C {sky130_fd_pr/res_high_po_0p69.sym} -1260 1460 0 0 {name=RV8 L=41.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} -1260 1430 0 0 {name=l_RV8_P sig_type=std_logic lab=rv7}
C {lab_pin.sym} -1260 1490 0 0 {name=l_RV8_M sig_type=std_logic lab=rv8}
C {lab_pin.sym} -1280 1460 0 1 {name=l_RV8_B sig_type=std_logic lab=VSS}
T {unit} -1410 1505 0 0 0.13 0.13 {}
C {sky130_fd_pr/res_high_po_0p69.sym} -840 1460 0 0 {name=RV9 L=41.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} -840 1430 0 0 {name=l_RV9_P sig_type=std_logic lab=rv8}
C {lab_pin.sym} -840 1490 0 0 {name=l_RV9_M sig_type=std_logic lab=vcm1}
C {lab_pin.sym} -860 1460 0 1 {name=l_RV9_B sig_type=std_logic lab=VSS}
T {unit: 9 units from VDD give vcm1 = 0.55 VDD} -990 1505 0 0 0.13 0.13 {}
C {sky130_fd_pr/res_high_po_0p69.sym} -420 1460 0 0 {name=RV10 L=41.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} -420 1430 0 0 {name=l_RV10_P sig_type=std_logic lab=vcm1}
C {lab_pin.sym} -420 1490 0 0 {name=l_RV10_M sig_type=std_logic lab=rw1}
C {lab_pin.sym} -440 1460 0 1 {name=l_RV10_B sig_type=std_logic lab=VSS}
T {unit} -570 1505 0 0 0.13 0.13 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 1460 0 0 {name=RV11 L=41.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 0 1430 0 0 {name=l_RV11_P sig_type=std_logic lab=rw1}
C {lab_pin.sym} 0 1490 0 0 {name=l_RV11_M sig_type=std_logic lab=rw2}
C {lab_pin.sym} -20 1460 0 1 {name=l_RV11_B sig_type=std_logic lab=VSS}
T {unit} -150 1505 0 0 0.13 0.13 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 420 1460 0 0 {name=RV12 L=41.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 420 1430 0 0 {name=l_RV12_P sig_type=std_logic lab=rw2}
C {lab_pin.sym} 420 1490 0 0 {name=l_RV12_M sig_type=std_logic lab=rw3}
C {lab_pin.sym} 400 1460 0 1 {name=l_RV12_B sig_type=std_logic lab=VSS}
T {unit} 270 1505 0 0 0.13 0.13 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 840 1460 0 0 {name=RV13 L=41.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 840 1430 0 0 {name=l_RV13_P sig_type=std_logic lab=rw3}
C {lab_pin.sym} 840 1490 0 0 {name=l_RV13_M sig_type=std_logic lab=rw4}
C {lab_pin.sym} 820 1460 0 1 {name=l_RV13_B sig_type=std_logic lab=VSS}
T {unit} 690 1505 0 0 0.13 0.13 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1260 1460 0 0 {name=RV14 L=41.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1260 1430 0 0 {name=l_RV14_P sig_type=std_logic lab=rw4}
C {lab_pin.sym} 1260 1490 0 0 {name=l_RV14_M sig_type=std_logic lab=vrst}
C {lab_pin.sym} 1240 1460 0 1 {name=l_RV14_B sig_type=std_logic lab=VSS}
T {unit: with the 6 below shorted, vcm1 = 5/14 VDD} 1110 1505 0 0 0.13 0.13 {}
C {sky130_fd_pr/res_high_po_0p69.sym} -1260 1720 0 0 {name=RV15 L=41.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} -1260 1690 0 0 {name=l_RV15_P sig_type=std_logic lab=vrst}
C {lab_pin.sym} -1260 1750 0 0 {name=l_RV15_M sig_type=std_logic lab=rx1}
C {lab_pin.sym} -1280 1720 0 1 {name=l_RV15_B sig_type=std_logic lab=VSS}
T {unit} -1410 1765 0 0 0.13 0.13 {}
C {sky130_fd_pr/res_high_po_0p69.sym} -840 1720 0 0 {name=RV16 L=41.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} -840 1690 0 0 {name=l_RV16_P sig_type=std_logic lab=rx1}
C {lab_pin.sym} -840 1750 0 0 {name=l_RV16_M sig_type=std_logic lab=rx2}
C {lab_pin.sym} -860 1720 0 1 {name=l_RV16_B sig_type=std_logic lab=VSS}
T {unit} -990 1765 0 0 0.13 0.13 {}
C {sky130_fd_pr/res_high_po_0p69.sym} -420 1720 0 0 {name=RV17 L=41.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} -420 1690 0 0 {name=l_RV17_P sig_type=std_logic lab=rx2}
C {lab_pin.sym} -420 1750 0 0 {name=l_RV17_M sig_type=std_logic lab=rx3}
C {lab_pin.sym} -440 1720 0 1 {name=l_RV17_B sig_type=std_logic lab=VSS}
T {unit} -570 1765 0 0 0.13 0.13 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 1720 0 0 {name=RV18 L=41.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 0 1690 0 0 {name=l_RV18_P sig_type=std_logic lab=rx3}
C {lab_pin.sym} 0 1750 0 0 {name=l_RV18_M sig_type=std_logic lab=rx4}
C {lab_pin.sym} -20 1720 0 1 {name=l_RV18_B sig_type=std_logic lab=VSS}
T {unit} -150 1765 0 0 0.13 0.13 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 420 1720 0 0 {name=RV19 L=41.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 420 1690 0 0 {name=l_RV19_P sig_type=std_logic lab=rx4}
C {lab_pin.sym} 420 1750 0 0 {name=l_RV19_M sig_type=std_logic lab=rx5}
C {lab_pin.sym} 400 1720 0 1 {name=l_RV19_B sig_type=std_logic lab=VSS}
T {unit} 270 1765 0 0 0.13 0.13 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 840 1720 0 0 {name=RV20 L=41.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 840 1690 0 0 {name=l_RV20_P sig_type=std_logic lab=rx5}
C {lab_pin.sym} 840 1750 0 0 {name=l_RV20_M sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 1720 0 1 {name=l_RV20_B sig_type=std_logic lab=VSS}
T {unit: 11 units to VSS} 690 1765 0 0 0.13 0.13 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 1720 0 0 {name=C1 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1260 1690 0 0 {name=l_C1_c0 sig_type=std_logic lab=vcm1}
C {lab_pin.sym} 1260 1750 0 0 {name=l_C1_c1 sig_type=std_logic lab=VSS}
T {1.8 pF: with the divider's 100 kOhm a 0.9 MHz
pole, keeps clock kicks off vcm1 and slows its
return after reset} 1110 1765 0 0 0.13 0.13 {}
T {Reset of ota1's common mode} -1100 2000 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} -840 2100 0 0 {name=MI1N W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -820 2070 0 0 {name=l_MI1N_D sig_type=std_logic lab=rstb}
C {lab_pin.sym} -860 2100 0 1 {name=l_MI1N_G sig_type=std_logic lab=rst_int}
C {lab_pin.sym} -820 2130 0 0 {name=l_MI1N_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} -820 2100 0 0 {name=l_MI1N_B sig_type=std_logic lab=VSS}
T {minimum inverter: drives one gate} -990 2145 0 0 0.13 0.13 {}
C {sky130_fd_pr/pfet_01v8.sym} -420 2100 0 0 {name=MI1P W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -400 2130 0 0 {name=l_MI1P_D sig_type=std_logic lab=rstb}
C {lab_pin.sym} -440 2100 0 1 {name=l_MI1P_G sig_type=std_logic lab=rst_int}
C {lab_pin.sym} -400 2070 0 0 {name=l_MI1P_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} -400 2100 0 0 {name=l_MI1P_B sig_type=std_logic lab=VDD}
T {2:1 for the hole mobility} -570 2145 0 0 0.13 0.13 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2100 0 0 {name=MI2N W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2070 0 0 {name=l_MI2N_D sig_type=std_logic lab=rstd}
C {lab_pin.sym} -20 2100 0 1 {name=l_MI2N_G sig_type=std_logic lab=rstb}
C {lab_pin.sym} 20 2130 0 0 {name=l_MI2N_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 2100 0 0 {name=l_MI2N_B sig_type=std_logic lab=VSS}
T {second inverter: rst in phase} -150 2145 0 0 0.13 0.13 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 2100 0 0 {name=MI2P W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 2130 0 0 {name=l_MI2P_D sig_type=std_logic lab=rstd}
C {lab_pin.sym} 400 2100 0 1 {name=l_MI2P_G sig_type=std_logic lab=rstb}
C {lab_pin.sym} 440 2070 0 0 {name=l_MI2P_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 440 2100 0 0 {name=l_MI2P_B sig_type=std_logic lab=VDD}
T {2:1} 270 2145 0 0 0.13 0.13 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 2100 0 0 {name=MRV W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 2070 0 0 {name=l_MRV_D sig_type=std_logic lab=vrst}
C {lab_pin.sym} 820 2100 0 1 {name=l_MRV_G sig_type=std_logic lab=rstd}
C {lab_pin.sym} 860 2130 0 0 {name=l_MRV_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 2100 0 0 {name=l_MRV_B sig_type=std_logic lab=VSS}
T {shorts the 6 bottom units in reset: vcm1 falls to
0.36 VDD (0.58 V at 1.62 V) so that ota1, its C1
shorted, sits at the summing nodes' level; source
on VSS, full drive, under 1 kOhm against 120 kOhm} 690 2145 0 0 0.13 0.13 {}
