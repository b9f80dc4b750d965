v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {fbsw: feedback crossing switches} -1600 -400 0 0 0.6 0.6 {}
C {iopin.sym} -1600 -280 0 0 {name=p1 lab=A}
C {iopin.sym} -1600 -240 0 0 {name=p2 lab=B}
C {iopin.sym} -1600 -200 0 0 {name=p3 lab=VGp}
C {iopin.sym} -1600 -160 0 0 {name=p4 lab=VGn}
C {ipin.sym} -1600 -120 0 0 {name=p5 lab=fb}
C {ipin.sym} -1600 -80 0 0 {name=p6 lab=fb_n}
C {iopin.sym} -1600 -40 0 0 {name=p7 lab=VDD}
C {iopin.sym} -1600 0 0 0 {name=p8 lab=VSS}
T {Phases: two equal chains from fb and fb_n} -1100 120 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} -630 220 0 0 {name=MF1N W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -610 190 0 0 {name=l_MF1N_D sig_type=std_logic lab=fbi}
C {lab_pin.sym} -650 220 0 1 {name=l_MF1N_G sig_type=std_logic lab=fb}
C {lab_pin.sym} -610 250 0 0 {name=l_MF1N_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} -610 220 0 0 {name=l_MF1N_B sig_type=std_logic lab=VSS}
T {first inverter of fb's chain: the
other chain's twin, device for device} -780 265 0 0 0.13 0.13 {}
C {sky130_fd_pr/pfet_01v8.sym} -210 220 0 0 {name=MF1P W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -190 250 0 0 {name=l_MF1P_D sig_type=std_logic lab=fbi}
C {lab_pin.sym} -230 220 0 1 {name=l_MF1P_G sig_type=std_logic lab=fb}
C {lab_pin.sym} -190 190 0 0 {name=l_MF1P_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} -190 220 0 0 {name=l_MF1P_B sig_type=std_logic lab=VDD}
T {2:1 for the hole mobility} -360 265 0 0 0.13 0.13 {}
C {sky130_fd_pr/nfet_01v8.sym} 210 220 0 0 {name=MF2N W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 230 190 0 0 {name=l_MF2N_D sig_type=std_logic lab=ph}
C {lab_pin.sym} 190 220 0 1 {name=l_MF2N_G sig_type=std_logic lab=fbi}
C {lab_pin.sym} 230 250 0 0 {name=l_MF2N_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 230 220 0 0 {name=l_MF2N_B sig_type=std_logic lab=VSS}
T {drives ph: eight switch gates and the
wire, about 45 fF, with edges of 0.1 to 0.15 ns} 60 265 0 0 0.13 0.13 {}
C {sky130_fd_pr/pfet_01v8.sym} 630 220 0 0 {name=MF2P W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 650 250 0 0 {name=l_MF2P_D sig_type=std_logic lab=ph}
C {lab_pin.sym} 610 220 0 1 {name=l_MF2P_G sig_type=std_logic lab=fbi}
C {lab_pin.sym} 650 190 0 0 {name=l_MF2P_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 650 220 0 0 {name=l_MF2P_B sig_type=std_logic lab=VDD}
T {2:1; fanout four from the first inverter} 480 265 0 0 0.13 0.13 {}
C {sky130_fd_pr/nfet_01v8.sym} -630 480 0 0 {name=MG1N W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -610 450 0 0 {name=l_MG1N_D sig_type=std_logic lab=fbni}
C {lab_pin.sym} -650 480 0 1 {name=l_MG1N_G sig_type=std_logic lab=fb_n}
C {lab_pin.sym} -610 510 0 0 {name=l_MG1N_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} -610 480 0 0 {name=l_MG1N_B sig_type=std_logic lab=VSS}
T {first inverter of fb_n's chain: the
other chain's twin, device for device} -780 525 0 0 0.13 0.13 {}
C {sky130_fd_pr/pfet_01v8.sym} -210 480 0 0 {name=MG1P W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -190 510 0 0 {name=l_MG1P_D sig_type=std_logic lab=fbni}
C {lab_pin.sym} -230 480 0 1 {name=l_MG1P_G sig_type=std_logic lab=fb_n}
C {lab_pin.sym} -190 450 0 0 {name=l_MG1P_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} -190 480 0 0 {name=l_MG1P_B sig_type=std_logic lab=VDD}
T {2:1 for the hole mobility} -360 525 0 0 0.13 0.13 {}
C {sky130_fd_pr/nfet_01v8.sym} 210 480 0 0 {name=MG2N W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 230 450 0 0 {name=l_MG2N_D sig_type=std_logic lab=phn}
C {lab_pin.sym} 190 480 0 1 {name=l_MG2N_G sig_type=std_logic lab=fbni}
C {lab_pin.sym} 230 510 0 0 {name=l_MG2N_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 230 480 0 0 {name=l_MG2N_B sig_type=std_logic lab=VSS}
T {drives phn: eight switch gates and the
wire, about 45 fF, with edges of 0.1 to 0.15 ns} 60 525 0 0 0.13 0.13 {}
C {sky130_fd_pr/pfet_01v8.sym} 630 480 0 0 {name=MG2P W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 650 510 0 0 {name=l_MG2P_D sig_type=std_logic lab=phn}
C {lab_pin.sym} 610 480 0 1 {name=l_MG2P_G sig_type=std_logic lab=fbni}
C {lab_pin.sym} 650 450 0 0 {name=l_MG2P_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 650 480 0 0 {name=l_MG2P_B sig_type=std_logic lab=VDD}
T {2:1; fanout four from the first inverter} 480 525 0 0 0.13 0.13 {}
T {Cross-coupled trim between the phases} -1100 640 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} -630 740 0 0 {name=MXAN W=0.42 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -610 710 0 0 {name=l_MXAN_D sig_type=std_logic lab=phn}
C {lab_pin.sym} -650 740 0 1 {name=l_MXAN_G sig_type=std_logic lab=ph}
C {lab_pin.sym} -610 770 0 0 {name=l_MXAN_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} -610 740 0 0 {name=l_MXAN_B sig_type=std_logic lab=VSS}
T {weak inverter ph to phn: about a tenth of
the final driver, so it only pulls a late
phase toward its twin} -780 785 0 0 0.13 0.13 {}
C {sky130_fd_pr/pfet_01v8.sym} -210 740 0 0 {name=MXAP W=0.84 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -190 770 0 0 {name=l_MXAP_D sig_type=std_logic lab=phn}
C {lab_pin.sym} -230 740 0 1 {name=l_MXAP_G sig_type=std_logic lab=ph}
C {lab_pin.sym} -190 710 0 0 {name=l_MXAP_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} -190 740 0 0 {name=l_MXAP_B sig_type=std_logic lab=VDD}
T {2:1, the same length} -360 785 0 0 0.13 0.13 {}
C {sky130_fd_pr/nfet_01v8.sym} 210 740 0 0 {name=MXBN W=0.42 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 230 710 0 0 {name=l_MXBN_D sig_type=std_logic lab=ph}
C {lab_pin.sym} 190 740 0 1 {name=l_MXBN_G sig_type=std_logic lab=phn}
C {lab_pin.sym} 230 770 0 0 {name=l_MXBN_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 230 740 0 0 {name=l_MXBN_B sig_type=std_logic lab=VSS}
T {the mirror image, phn to ph} 60 785 0 0 0.13 0.13 {}
C {sky130_fd_pr/pfet_01v8.sym} 630 740 0 0 {name=MXBP W=0.84 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 650 770 0 0 {name=l_MXBP_D sig_type=std_logic lab=ph}
C {lab_pin.sym} 610 740 0 1 {name=l_MXBP_G sig_type=std_logic lab=phn}
C {lab_pin.sym} 650 710 0 0 {name=l_MXBP_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 650 740 0 0 {name=l_MXBP_B sig_type=std_logic lab=VDD}
T {2:1} 480 785 0 0 0.13 0.13 {}
T {Crossing: A and B to the summing nodes} -1100 1000 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1050 1100 0 0 {name=MAN1 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -1030 1070 0 0 {name=l_MAN1_D sig_type=std_logic lab=A}
C {lab_pin.sym} -1070 1100 0 1 {name=l_MAN1_G sig_type=std_logic lab=ph}
C {lab_pin.sym} -1030 1130 0 0 {name=l_MAN1_S sig_type=std_logic lab=VGn}
C {lab_pin.sym} -1030 1100 0 0 {name=l_MAN1_B sig_type=std_logic lab=VSS}
T {A to VGn (fb = 1), unit 1 of 2: the range unit
of innet, NMOS half} -1200 1145 0 0 0.13 0.13 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -630 1100 0 0 {name=PAN1 W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -610 1130 0 0 {name=l_PAN1_D sig_type=std_logic lab=A}
C {lab_pin.sym} -650 1100 0 1 {name=l_PAN1_G sig_type=std_logic lab=phn}
C {lab_pin.sym} -610 1070 0 0 {name=l_PAN1_S sig_type=std_logic lab=VGn}
C {lab_pin.sym} -610 1100 0 0 {name=l_PAN1_B sig_type=std_logic lab=VDD}
T {PMOS half, L = 0.35: its gate charge over
a swing (4.4 fC at tt) matches the NMOS
half's (3.5 fC), so their feedthrough cancels} -780 1145 0 0 0.13 0.13 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -210 1100 0 0 {name=MAN2 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -190 1070 0 0 {name=l_MAN2_D sig_type=std_logic lab=A}
C {lab_pin.sym} -230 1100 0 1 {name=l_MAN2_G sig_type=std_logic lab=ph}
C {lab_pin.sym} -190 1130 0 0 {name=l_MAN2_S sig_type=std_logic lab=VGn}
C {lab_pin.sym} -190 1100 0 0 {name=l_MAN2_B sig_type=std_logic lab=VSS}
T {unit 2: two units carry the two
feedback units' current} -360 1145 0 0 0.13 0.13 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 210 1100 0 0 {name=PAN2 W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 230 1130 0 0 {name=l_PAN2_D sig_type=std_logic lab=A}
C {lab_pin.sym} 190 1100 0 1 {name=l_PAN2_G sig_type=std_logic lab=phn}
C {lab_pin.sym} 230 1070 0 0 {name=l_PAN2_S sig_type=std_logic lab=VGn}
C {lab_pin.sym} 230 1100 0 0 {name=l_PAN2_B sig_type=std_logic lab=VDD}
T {PMOS half} 60 1145 0 0 0.13 0.13 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1050 1360 0 0 {name=MBP1 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -1030 1330 0 0 {name=l_MBP1_D sig_type=std_logic lab=B}
C {lab_pin.sym} -1070 1360 0 1 {name=l_MBP1_G sig_type=std_logic lab=ph}
C {lab_pin.sym} -1030 1390 0 0 {name=l_MBP1_S sig_type=std_logic lab=VGp}
C {lab_pin.sym} -1030 1360 0 0 {name=l_MBP1_B sig_type=std_logic lab=VSS}
T {B to VGp (fb = 1), unit 1 of 2: the range unit
of innet, NMOS half} -1200 1405 0 0 0.13 0.13 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -630 1360 0 0 {name=PBP1 W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -610 1390 0 0 {name=l_PBP1_D sig_type=std_logic lab=B}
C {lab_pin.sym} -650 1360 0 1 {name=l_PBP1_G sig_type=std_logic lab=phn}
C {lab_pin.sym} -610 1330 0 0 {name=l_PBP1_S sig_type=std_logic lab=VGp}
C {lab_pin.sym} -610 1360 0 0 {name=l_PBP1_B sig_type=std_logic lab=VDD}
T {PMOS half, L = 0.35: its gate charge over
a swing (4.4 fC at tt) matches the NMOS
half's (3.5 fC), so their feedthrough cancels} -780 1405 0 0 0.13 0.13 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -210 1360 0 0 {name=MBP2 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -190 1330 0 0 {name=l_MBP2_D sig_type=std_logic lab=B}
C {lab_pin.sym} -230 1360 0 1 {name=l_MBP2_G sig_type=std_logic lab=ph}
C {lab_pin.sym} -190 1390 0 0 {name=l_MBP2_S sig_type=std_logic lab=VGp}
C {lab_pin.sym} -190 1360 0 0 {name=l_MBP2_B sig_type=std_logic lab=VSS}
T {unit 2: two units carry the two
feedback units' current} -360 1405 0 0 0.13 0.13 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 210 1360 0 0 {name=PBP2 W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 230 1390 0 0 {name=l_PBP2_D sig_type=std_logic lab=B}
C {lab_pin.sym} 190 1360 0 1 {name=l_PBP2_G sig_type=std_logic lab=phn}
C {lab_pin.sym} 230 1330 0 0 {name=l_PBP2_S sig_type=std_logic lab=VGp}
C {lab_pin.sym} 230 1360 0 0 {name=l_PBP2_B sig_type=std_logic lab=VDD}
T {PMOS half} 60 1405 0 0 0.13 0.13 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1050 1620 0 0 {name=MAP1 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -1030 1590 0 0 {name=l_MAP1_D sig_type=std_logic lab=A}
C {lab_pin.sym} -1070 1620 0 1 {name=l_MAP1_G sig_type=std_logic lab=phn}
C {lab_pin.sym} -1030 1650 0 0 {name=l_MAP1_S sig_type=std_logic lab=VGp}
C {lab_pin.sym} -1030 1620 0 0 {name=l_MAP1_B sig_type=std_logic lab=VSS}
T {A to VGp (fb = 0), unit 1 of 2: the range unit
of innet, NMOS half} -1200 1665 0 0 0.13 0.13 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -630 1620 0 0 {name=PAP1 W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -610 1650 0 0 {name=l_PAP1_D sig_type=std_logic lab=A}
C {lab_pin.sym} -650 1620 0 1 {name=l_PAP1_G sig_type=std_logic lab=ph}
C {lab_pin.sym} -610 1590 0 0 {name=l_PAP1_S sig_type=std_logic lab=VGp}
C {lab_pin.sym} -610 1620 0 0 {name=l_PAP1_B sig_type=std_logic lab=VDD}
T {PMOS half, L = 0.35: its gate charge over
a swing (4.4 fC at tt) matches the NMOS
half's (3.5 fC), so their feedthrough cancels} -780 1665 0 0 0.13 0.13 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -210 1620 0 0 {name=MAP2 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -190 1590 0 0 {name=l_MAP2_D sig_type=std_logic lab=A}
C {lab_pin.sym} -230 1620 0 1 {name=l_MAP2_G sig_type=std_logic lab=phn}
C {lab_pin.sym} -190 1650 0 0 {name=l_MAP2_S sig_type=std_logic lab=VGp}
C {lab_pin.sym} -190 1620 0 0 {name=l_MAP2_B sig_type=std_logic lab=VSS}
T {unit 2: two units carry the two
feedback units' current} -360 1665 0 0 0.13 0.13 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 210 1620 0 0 {name=PAP2 W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 230 1650 0 0 {name=l_PAP2_D sig_type=std_logic lab=A}
C {lab_pin.sym} 190 1620 0 1 {name=l_PAP2_G sig_type=std_logic lab=ph}
C {lab_pin.sym} 230 1590 0 0 {name=l_PAP2_S sig_type=std_logic lab=VGp}
C {lab_pin.sym} 230 1620 0 0 {name=l_PAP2_B sig_type=std_logic lab=VDD}
T {PMOS half} 60 1665 0 0 0.13 0.13 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1050 1880 0 0 {name=MBN1 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -1030 1850 0 0 {name=l_MBN1_D sig_type=std_logic lab=B}
C {lab_pin.sym} -1070 1880 0 1 {name=l_MBN1_G sig_type=std_logic lab=phn}
C {lab_pin.sym} -1030 1910 0 0 {name=l_MBN1_S sig_type=std_logic lab=VGn}
C {lab_pin.sym} -1030 1880 0 0 {name=l_MBN1_B sig_type=std_logic lab=VSS}
T {B to VGn (fb = 0), unit 1 of 2: the range unit
of innet, NMOS half} -1200 1925 0 0 0.13 0.13 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -630 1880 0 0 {name=PBN1 W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -610 1910 0 0 {name=l_PBN1_D sig_type=std_logic lab=B}
C {lab_pin.sym} -650 1880 0 1 {name=l_PBN1_G sig_type=std_logic lab=ph}
C {lab_pin.sym} -610 1850 0 0 {name=l_PBN1_S sig_type=std_logic lab=VGn}
C {lab_pin.sym} -610 1880 0 0 {name=l_PBN1_B sig_type=std_logic lab=VDD}
T {PMOS half, L = 0.35: its gate charge over
a swing (4.4 fC at tt) matches the NMOS
half's (3.5 fC), so their feedthrough cancels} -780 1925 0 0 0.13 0.13 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -210 1880 0 0 {name=MBN2 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -190 1850 0 0 {name=l_MBN2_D sig_type=std_logic lab=B}
C {lab_pin.sym} -230 1880 0 1 {name=l_MBN2_G sig_type=std_logic lab=phn}
C {lab_pin.sym} -190 1910 0 0 {name=l_MBN2_S sig_type=std_logic lab=VGn}
C {lab_pin.sym} -190 1880 0 0 {name=l_MBN2_B sig_type=std_logic lab=VSS}
T {unit 2: two units carry the two
feedback units' current} -360 1925 0 0 0.13 0.13 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 210 1880 0 0 {name=PBN2 W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 230 1910 0 0 {name=l_PBN2_D sig_type=std_logic lab=B}
C {lab_pin.sym} 190 1880 0 1 {name=l_PBN2_G sig_type=std_logic lab=ph}
C {lab_pin.sym} 230 1850 0 0 {name=l_PBN2_S sig_type=std_logic lab=VGn}
C {lab_pin.sym} 230 1880 0 0 {name=l_PBN2_B sig_type=std_logic lab=VDD}
T {PMOS half} 60 1925 0 0 0.13 0.13 {}
T {Wire loads} -1100 2040 0 0 0.4 0.4 {}
C {capa.sym} -630 2140 0 0 {name=Cw_A m=1 value=30f}
C {lab_pin.sym} -630 2110 0 0 {name=l_Cw_A_p sig_type=std_logic lab=A}
C {lab_pin.sym} -630 2170 0 0 {name=l_Cw_A_m sig_type=std_logic lab=VSS}
T {routing from the feedback resistors to the
switches} -780 2185 0 0 0.13 0.13 {}
C {capa.sym} -210 2140 0 0 {name=Cw_B m=1 value=30f}
C {lab_pin.sym} -210 2110 0 0 {name=l_Cw_B_p sig_type=std_logic lab=B}
C {lab_pin.sym} -210 2170 0 0 {name=l_Cw_B_m sig_type=std_logic lab=VSS}
T {the same for B} -360 2185 0 0 0.13 0.13 {}
C {capa.sym} 210 2140 0 0 {name=Cw_ph m=1 value=5f}
C {lab_pin.sym} 210 2110 0 0 {name=l_Cw_ph_p sig_type=std_logic lab=ph}
C {lab_pin.sym} 210 2170 0 0 {name=l_Cw_ph_m sig_type=std_logic lab=VSS}
T {routing to the eight gates of ph} 60 2185 0 0 0.13 0.13 {}
C {capa.sym} 630 2140 0 0 {name=Cw_phn m=1 value=5f}
C {lab_pin.sym} 630 2110 0 0 {name=l_Cw_phn_p sig_type=std_logic lab=phn}
C {lab_pin.sym} 630 2170 0 0 {name=l_Cw_phn_m sig_type=std_logic lab=VSS}
T {the same for phn} 480 2185 0 0 0.13 0.13 {}
