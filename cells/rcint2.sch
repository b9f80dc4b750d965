v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {rcint2: second integrator network and reset} -1600 -400 0 0 0.6 0.6 {}
C {iopin.sym} -1600 -280 0 0 {name=p1 lab=out1p}
C {iopin.sym} -1600 -240 0 0 {name=p2 lab=out1n}
C {iopin.sym} -1600 -200 0 0 {name=p3 lab=VG2p}
C {iopin.sym} -1600 -160 0 0 {name=p4 lab=VG2n}
C {iopin.sym} -1600 -120 0 0 {name=p5 lab=out2p}
C {iopin.sym} -1600 -80 0 0 {name=p6 lab=out2n}
C {ipin.sym} -1600 -40 0 0 {name=p7 lab=rst_int}
C {iopin.sym} -1600 0 0 0 {name=p8 lab=VDD}
C {iopin.sym} -1600 40 0 0 {name=p9 lab=VSS}
T {R2 and Rz2} -1100 -200 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -840 -100 0 0 {name=R2A L=200 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -840 -130 0 0 {name=l_R2A_P sig_type=std_logic lab=out1p}
C {lab_pin.sym} -840 -70 0 0 {name=l_R2A_M sig_type=std_logic lab=VG2p}
C {lab_pin.sym} -860 -100 0 1 {name=l_R2A_B sig_type=std_logic lab=VSS}
T {200 kOhm at the narrowest width (995 Ohm/um +
0.7 kOhm of heads): a ninth of the poly area
of a 1 um strip, so little substrate
capacitance loads VG2} -990 -55 0 0 0.13 0.13 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -420 -100 0 0 {name=RZA L=99.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -420 -130 0 0 {name=l_RZA_P sig_type=std_logic lab=VG2p}
C {lab_pin.sym} -420 -70 0 0 {name=l_RZA_M sig_type=std_logic lab=zp}
C {lab_pin.sym} -440 -100 0 1 {name=l_RZA_B sig_type=std_logic lab=VSS}
T {Rz2 = 100 kOhm (R2/2): with C2 puts the loop
zero at 1/(2 pi 2T) = 99 kHz} -570 -55 0 0 0.13 0.13 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 420 -100 0 1 {name=RZB L=99.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 420 -130 0 0 {name=l_RZB_P sig_type=std_logic lab=VG2n}
C {lab_pin.sym} 420 -70 0 0 {name=l_RZB_M sig_type=std_logic lab=zn}
C {lab_pin.sym} 440 -100 0 0 {name=l_RZB_B sig_type=std_logic lab=VSS}
T {Rz2, the other side} 270 -55 0 0 0.13 0.13 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 840 -100 0 1 {name=R2B L=200 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 840 -130 0 0 {name=l_R2B_P sig_type=std_logic lab=out1n}
C {lab_pin.sym} 840 -70 0 0 {name=l_R2B_M sig_type=std_logic lab=VG2n}
C {lab_pin.sym} 860 -100 0 0 {name=l_R2B_B sig_type=std_logic lab=VSS}
T {200 kOhm, the other side} 690 -55 0 0 0.13 0.13 {}
T {C2, zp to out2n} -1100 220 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -840 320 0 0 {name=C2A1 W=29.5 L=29.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} -840 290 0 0 {name=l_C2A1_c0 sig_type=std_logic lab=zp}
C {lab_pin.sym} -840 350 0 0 {name=l_C2A1_c1 sig_type=std_logic lab=out2n}
T {C2 unit, 29.5 x 29.5 um (1.79 pF): nine make
C2 = 16.1 pF, T/(R2 C2) = 0.25} -990 365 0 0 0.13 0.13 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -420 320 0 0 {name=C2A2 W=29.5 L=29.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} -420 290 0 0 {name=l_C2A2_c0 sig_type=std_logic lab=zp}
C {lab_pin.sym} -420 350 0 0 {name=l_C2A2_c1 sig_type=std_logic lab=out2n}
T {C2 unit} -570 365 0 0 0.13 0.13 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 320 0 0 {name=C2A3 W=29.5 L=29.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 290 0 0 {name=l_C2A3_c0 sig_type=std_logic lab=zp}
C {lab_pin.sym} 0 350 0 0 {name=l_C2A3_c1 sig_type=std_logic lab=out2n}
T {C2 unit} -150 365 0 0 0.13 0.13 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 320 0 0 {name=C2A4 W=29.5 L=29.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 420 290 0 0 {name=l_C2A4_c0 sig_type=std_logic lab=zp}
C {lab_pin.sym} 420 350 0 0 {name=l_C2A4_c1 sig_type=std_logic lab=out2n}
T {C2 unit} 270 365 0 0 0.13 0.13 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 320 0 0 {name=C2A5 W=29.5 L=29.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 840 290 0 0 {name=l_C2A5_c0 sig_type=std_logic lab=zp}
C {lab_pin.sym} 840 350 0 0 {name=l_C2A5_c1 sig_type=std_logic lab=out2n}
T {C2 unit} 690 365 0 0 0.13 0.13 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -630 580 0 0 {name=C2A6 W=29.5 L=29.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} -630 550 0 0 {name=l_C2A6_c0 sig_type=std_logic lab=zp}
C {lab_pin.sym} -630 610 0 0 {name=l_C2A6_c1 sig_type=std_logic lab=out2n}
T {C2 unit} -780 625 0 0 0.13 0.13 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -210 580 0 0 {name=C2A7 W=29.5 L=29.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} -210 550 0 0 {name=l_C2A7_c0 sig_type=std_logic lab=zp}
C {lab_pin.sym} -210 610 0 0 {name=l_C2A7_c1 sig_type=std_logic lab=out2n}
T {C2 unit} -360 625 0 0 0.13 0.13 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 210 580 0 0 {name=C2A8 W=29.5 L=29.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 210 550 0 0 {name=l_C2A8_c0 sig_type=std_logic lab=zp}
C {lab_pin.sym} 210 610 0 0 {name=l_C2A8_c1 sig_type=std_logic lab=out2n}
T {C2 unit} 60 625 0 0 0.13 0.13 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 630 580 0 0 {name=C2A9 W=29.5 L=29.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 630 550 0 0 {name=l_C2A9_c0 sig_type=std_logic lab=zp}
C {lab_pin.sym} 630 610 0 0 {name=l_C2A9_c1 sig_type=std_logic lab=out2n}
T {C2 unit} 480 625 0 0 0.13 0.13 {}
T {C2, zn to out2p} -1100 900 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -840 1000 0 1 {name=C2B1 W=29.5 L=29.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} -840 970 0 0 {name=l_C2B1_c0 sig_type=std_logic lab=zn}
C {lab_pin.sym} -840 1030 0 0 {name=l_C2B1_c1 sig_type=std_logic lab=out2p}
T {C2 unit, the other side} -990 1045 0 0 0.13 0.13 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -420 1000 0 1 {name=C2B2 W=29.5 L=29.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} -420 970 0 0 {name=l_C2B2_c0 sig_type=std_logic lab=zn}
C {lab_pin.sym} -420 1030 0 0 {name=l_C2B2_c1 sig_type=std_logic lab=out2p}
T {C2 unit} -570 1045 0 0 0.13 0.13 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1000 0 1 {name=C2B3 W=29.5 L=29.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 970 0 0 {name=l_C2B3_c0 sig_type=std_logic lab=zn}
C {lab_pin.sym} 0 1030 0 0 {name=l_C2B3_c1 sig_type=std_logic lab=out2p}
T {C2 unit} -150 1045 0 0 0.13 0.13 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 1000 0 1 {name=C2B4 W=29.5 L=29.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 420 970 0 0 {name=l_C2B4_c0 sig_type=std_logic lab=zn}
C {lab_pin.sym} 420 1030 0 0 {name=l_C2B4_c1 sig_type=std_logic lab=out2p}
T {C2 unit} 270 1045 0 0 0.13 0.13 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 1000 0 1 {name=C2B5 W=29.5 L=29.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 840 970 0 0 {name=l_C2B5_c0 sig_type=std_logic lab=zn}
C {lab_pin.sym} 840 1030 0 0 {name=l_C2B5_c1 sig_type=std_logic lab=out2p}
T {C2 unit} 690 1045 0 0 0.13 0.13 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -630 1260 0 1 {name=C2B6 W=29.5 L=29.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} -630 1230 0 0 {name=l_C2B6_c0 sig_type=std_logic lab=zn}
C {lab_pin.sym} -630 1290 0 0 {name=l_C2B6_c1 sig_type=std_logic lab=out2p}
T {C2 unit} -780 1305 0 0 0.13 0.13 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -210 1260 0 1 {name=C2B7 W=29.5 L=29.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} -210 1230 0 0 {name=l_C2B7_c0 sig_type=std_logic lab=zn}
C {lab_pin.sym} -210 1290 0 0 {name=l_C2B7_c1 sig_type=std_logic lab=out2p}
T {C2 unit} -360 1305 0 0 0.13 0.13 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 210 1260 0 1 {name=C2B8 W=29.5 L=29.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 210 1230 0 0 {name=l_C2B8_c0 sig_type=std_logic lab=zn}
C {lab_pin.sym} 210 1290 0 0 {name=l_C2B8_c1 sig_type=std_logic lab=out2p}
T {C2 unit} 60 1305 0 0 0.13 0.13 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 630 1260 0 1 {name=C2B9 W=29.5 L=29.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 630 1230 0 0 {name=l_C2B9_c0 sig_type=std_logic lab=zn}
C {lab_pin.sym} 630 1290 0 0 {name=l_C2B9_c1 sig_type=std_logic lab=out2p}
T {C2 unit} 480 1305 0 0 0.13 0.13 {}
T {Reset driver} -1100 1580 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} -630 1680 0 0 {name=MI1N W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -610 1650 0 0 {name=l_MI1N_D sig_type=std_logic lab=rstb}
C {lab_pin.sym} -650 1680 0 1 {name=l_MI1N_G sig_type=std_logic lab=rst_int}
C {lab_pin.sym} -610 1710 0 0 {name=l_MI1N_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} -610 1680 0 0 {name=l_MI1N_B sig_type=std_logic lab=VSS}
T {minimum inverter: drives only the reset gates} -780 1725 0 0 0.13 0.13 {}
C {sky130_fd_pr/pfet_01v8.sym} -210 1680 0 0 {name=MI1P W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -190 1710 0 0 {name=l_MI1P_D sig_type=std_logic lab=rstb}
C {lab_pin.sym} -230 1680 0 1 {name=l_MI1P_G sig_type=std_logic lab=rst_int}
C {lab_pin.sym} -190 1650 0 0 {name=l_MI1P_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} -190 1680 0 0 {name=l_MI1P_B sig_type=std_logic lab=VDD}
T {2:1 for the hole mobility} -360 1725 0 0 0.13 0.13 {}
C {sky130_fd_pr/nfet_01v8.sym} 210 1680 0 0 {name=MI2N W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 230 1650 0 0 {name=l_MI2N_D sig_type=std_logic lab=rstd}
C {lab_pin.sym} 190 1680 0 1 {name=l_MI2N_G sig_type=std_logic lab=rstb}
C {lab_pin.sym} 230 1710 0 0 {name=l_MI2N_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 230 1680 0 0 {name=l_MI2N_B sig_type=std_logic lab=VSS}
T {second inverter: rst in phase} 60 1725 0 0 0.13 0.13 {}
C {sky130_fd_pr/pfet_01v8.sym} 630 1680 0 0 {name=MI2P W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 650 1710 0 0 {name=l_MI2P_D sig_type=std_logic lab=rstd}
C {lab_pin.sym} 610 1680 0 1 {name=l_MI2P_G sig_type=std_logic lab=rstb}
C {lab_pin.sym} 650 1650 0 0 {name=l_MI2P_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 650 1680 0 0 {name=l_MI2P_B sig_type=std_logic lab=VDD}
T {2:1} 480 1725 0 0 0.13 0.13 {}
T {Reset switches, one across each C2} -1100 2000 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -420 2100 0 0 {name=MRAP W=8 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -400 2130 0 0 {name=l_MRAP_D sig_type=std_logic lab=zp}
C {lab_pin.sym} -440 2100 0 1 {name=l_MRAP_G sig_type=std_logic lab=rstb}
C {lab_pin.sym} -400 2070 0 0 {name=l_MRAP_S sig_type=std_logic lab=out2n}
C {lab_pin.sym} -400 2100 0 0 {name=l_MRAP_B sig_type=std_logic lab=VDD}
T {shorts C2 so ota2 closes its loop through
Rz2 and R2 alone; it carries only R2's current.
Well on VDD: a well on out2n let zp forward-bias
the drain junction once v2 passed a diode drop} -570 2145 0 0 0.13 0.13 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2100 0 0 {name=MRAN W=8 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2070 0 0 {name=l_MRAN_D sig_type=std_logic lab=zp}
C {lab_pin.sym} -20 2100 0 1 {name=l_MRAN_G sig_type=std_logic lab=rstd}
C {lab_pin.sym} 20 2130 0 0 {name=l_MRAN_S sig_type=std_logic lab=out2n}
C {lab_pin.sym} 20 2100 0 0 {name=l_MRAN_B sig_type=std_logic lab=VSS}
T {lvt NMOS beside it, twice the old width: with the
PMOS well on VDD the pair is 1.6 kOhm at ss_cold,
under the 1.8 kOhm that cleared C2 before} -150 2145 0 0 0.13 0.13 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 2100 0 1 {name=MRBP W=8 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 400 2130 0 1 {name=l_MRBP_D sig_type=std_logic lab=zn}
C {lab_pin.sym} 440 2100 0 0 {name=l_MRBP_G sig_type=std_logic lab=rstb}
C {lab_pin.sym} 400 2070 0 1 {name=l_MRBP_S sig_type=std_logic lab=out2p}
C {lab_pin.sym} 400 2100 0 1 {name=l_MRBP_B sig_type=std_logic lab=VDD}
T {the mirror of MRAP, zn to out2p} 270 2145 0 0 0.13 0.13 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 2100 0 0 {name=MRBN W=8 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 2070 0 0 {name=l_MRBN_D sig_type=std_logic lab=zn}
C {lab_pin.sym} 820 2100 0 1 {name=l_MRBN_G sig_type=std_logic lab=rstd}
C {lab_pin.sym} 860 2130 0 0 {name=l_MRBN_S sig_type=std_logic lab=out2p}
C {lab_pin.sym} 860 2100 0 0 {name=l_MRBN_B sig_type=std_logic lab=VSS}
T {the mirror of MRAN} 690 2145 0 0 0.13 0.13 {}
T {Output short: with the C2 switches closed it holds v2 near zero} -1100 2420 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -420 2520 0 0 {name=MROP1 W=16 L=0.35 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -400 2550 0 0 {name=l_MROP1_D sig_type=std_logic lab=out2n}
C {lab_pin.sym} -440 2520 0 1 {name=l_MROP1_G sig_type=std_logic lab=rstb}
C {lab_pin.sym} -400 2490 0 0 {name=l_MROP1_S sig_type=std_logic lab=out2p}
C {lab_pin.sym} -400 2520 0 0 {name=l_MROP1_B sig_type=std_logic lab=VDD}
T {well on VDD. ota2 is a transconductor: across
0.11 kOhm (tt) to 0.50 kOhm (ss_cold) its
offset current leaves a fraction of its input
offset on v2, where the C2 loop alone leaves
1.5 times it} -570 2565 0 0 0.13 0.13 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2520 0 0 {name=MRON W=24 L=0.15 nf=6 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2490 0 0 {name=l_MRON_D sig_type=std_logic lab=out2p}
C {lab_pin.sym} -20 2520 0 1 {name=l_MRON_G sig_type=std_logic lab=rstd}
C {lab_pin.sym} 20 2550 0 0 {name=l_MRON_S sig_type=std_logic lab=out2n}
C {lab_pin.sym} 20 2520 0 0 {name=l_MRON_B sig_type=std_logic lab=VSS}
T {lvt NMOS beside them, three times the old width:
it carries most of the short at ss_cold, where the
PMOS with its well on VDD has lost its overdrive} -150 2565 0 0 0.13 0.13 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 2520 0 1 {name=MROP2 W=16 L=0.35 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 400 2550 0 1 {name=l_MROP2_D sig_type=std_logic lab=out2p}
C {lab_pin.sym} 440 2520 0 0 {name=l_MROP2_G sig_type=std_logic lab=rstb}
C {lab_pin.sym} 400 2490 0 1 {name=l_MROP2_S sig_type=std_logic lab=out2n}
C {lab_pin.sym} 400 2520 0 1 {name=l_MROP2_B sig_type=std_logic lab=VDD}
T {well on VDD, the mirror of MROP1} 270 2565 0 0 0.13 0.13 {}
T {Wire loads} -1100 2940 0 0 0.4 0.4 {}
C {capa.sym} -630 3040 0 0 {name=Cw_VG2p m=1 value=50f}
C {lab_pin.sym} -630 3010 0 0 {name=l_Cw_VG2p_p sig_type=std_logic lab=VG2p}
C {lab_pin.sym} -630 3070 0 0 {name=l_Cw_VG2p_m sig_type=std_logic lab=VSS}
T {VG2 routing: R2, Rz2 and the ota2 input pair
sit side by side} -780 3085 0 0 0.13 0.13 {}
C {capa.sym} -210 3040 0 0 {name=Cw_VG2n m=1 value=50f}
C {lab_pin.sym} -210 3010 0 0 {name=l_Cw_VG2n_p sig_type=std_logic lab=VG2n}
C {lab_pin.sym} -210 3070 0 0 {name=l_Cw_VG2n_m sig_type=std_logic lab=VSS}
T {the same, other side} -360 3085 0 0 0.13 0.13 {}
C {capa.sym} 210 3040 0 0 {name=Cw_out2p m=1 value=100f}
C {lab_pin.sym} 210 3010 0 0 {name=l_Cw_out2p_p sig_type=std_logic lab=out2p}
C {lab_pin.sym} 210 3070 0 0 {name=l_Cw_out2p_m sig_type=std_logic lab=VSS}
T {out2 routing to C2, the ota2 CMFB and the
comparator inputs} 60 3085 0 0 0.13 0.13 {}
C {capa.sym} 630 3040 0 0 {name=Cw_out2n m=1 value=100f}
C {lab_pin.sym} 630 3010 0 0 {name=l_Cw_out2n_p sig_type=std_logic lab=out2n}
C {lab_pin.sym} 630 3070 0 0 {name=l_Cw_out2n_m sig_type=std_logic lab=VSS}
T {the same, other side} 480 3085 0 0 0.13 0.13 {}
