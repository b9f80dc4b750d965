v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {cint1: first integrator capacitors and reset} -1600 -400 0 0 0.6 0.6 {}
C {iopin.sym} -1600 -280 0 0 {name=p1 lab=VGp}
C {iopin.sym} -1600 -240 0 0 {name=p2 lab=VGn}
C {iopin.sym} -1600 -200 0 0 {name=p3 lab=out1p}
C {iopin.sym} -1600 -160 0 0 {name=p4 lab=out1n}
C {ipin.sym} -1600 -120 0 0 {name=p5 lab=rst_int}
C {iopin.sym} -1600 -80 0 0 {name=p6 lab=VDD}
C {iopin.sym} -1600 -40 0 0 {name=p7 lab=VSS}
T {C1, VGp to out1n} -1100 -200 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1050 -100 0 0 {name=C1A1 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} -1050 -130 0 0 {name=l_C1A1_c0 sig_type=std_logic lab=VGp}
C {lab_pin.sym} -1050 -70 0 0 {name=l_C1A1_c1 sig_type=std_logic lab=out1n}
T {C1 unit, 30 x 30 um (1.85 pF): eleven make C1
= 20.3 pF, a 0.65 V step a period at full
error} -1200 -55 0 0 0.13 0.13 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -630 -100 0 0 {name=C1A2 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} -630 -130 0 0 {name=l_C1A2_c0 sig_type=std_logic lab=VGp}
C {lab_pin.sym} -630 -70 0 0 {name=l_C1A2_c1 sig_type=std_logic lab=out1n}
T {C1 unit} -780 -55 0 0 0.13 0.13 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -210 -100 0 0 {name=C1A3 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} -210 -130 0 0 {name=l_C1A3_c0 sig_type=std_logic lab=VGp}
C {lab_pin.sym} -210 -70 0 0 {name=l_C1A3_c1 sig_type=std_logic lab=out1n}
T {C1 unit} -360 -55 0 0 0.13 0.13 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 210 -100 0 0 {name=C1A4 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 210 -130 0 0 {name=l_C1A4_c0 sig_type=std_logic lab=VGp}
C {lab_pin.sym} 210 -70 0 0 {name=l_C1A4_c1 sig_type=std_logic lab=out1n}
T {C1 unit} 60 -55 0 0 0.13 0.13 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 630 -100 0 0 {name=C1A5 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 630 -130 0 0 {name=l_C1A5_c0 sig_type=std_logic lab=VGp}
C {lab_pin.sym} 630 -70 0 0 {name=l_C1A5_c1 sig_type=std_logic lab=out1n}
T {C1 unit} 480 -55 0 0 0.13 0.13 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1050 -100 0 0 {name=C1A6 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1050 -130 0 0 {name=l_C1A6_c0 sig_type=std_logic lab=VGp}
C {lab_pin.sym} 1050 -70 0 0 {name=l_C1A6_c1 sig_type=std_logic lab=out1n}
T {C1 unit} 900 -55 0 0 0.13 0.13 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -840 160 0 0 {name=C1A7 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} -840 130 0 0 {name=l_C1A7_c0 sig_type=std_logic lab=VGp}
C {lab_pin.sym} -840 190 0 0 {name=l_C1A7_c1 sig_type=std_logic lab=out1n}
T {C1 unit} -990 205 0 0 0.13 0.13 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -420 160 0 0 {name=C1A8 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} -420 130 0 0 {name=l_C1A8_c0 sig_type=std_logic lab=VGp}
C {lab_pin.sym} -420 190 0 0 {name=l_C1A8_c1 sig_type=std_logic lab=out1n}
T {C1 unit} -570 205 0 0 0.13 0.13 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 160 0 0 {name=C1A9 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 130 0 0 {name=l_C1A9_c0 sig_type=std_logic lab=VGp}
C {lab_pin.sym} 0 190 0 0 {name=l_C1A9_c1 sig_type=std_logic lab=out1n}
T {C1 unit} -150 205 0 0 0.13 0.13 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 160 0 0 {name=C1A10 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 420 130 0 0 {name=l_C1A10_c0 sig_type=std_logic lab=VGp}
C {lab_pin.sym} 420 190 0 0 {name=l_C1A10_c1 sig_type=std_logic lab=out1n}
T {C1 unit} 270 205 0 0 0.13 0.13 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 160 0 0 {name=C1A11 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 840 130 0 0 {name=l_C1A11_c0 sig_type=std_logic lab=VGp}
C {lab_pin.sym} 840 190 0 0 {name=l_C1A11_c1 sig_type=std_logic lab=out1n}
T {C1 unit} 690 205 0 0 0.13 0.13 {}
T {C1, VGn to out1p} -1100 480 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1050 580 0 1 {name=C1B1 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} -1050 550 0 0 {name=l_C1B1_c0 sig_type=std_logic lab=VGn}
C {lab_pin.sym} -1050 610 0 0 {name=l_C1B1_c1 sig_type=std_logic lab=out1p}
T {C1 unit, the other side} -1200 625 0 0 0.13 0.13 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -630 580 0 1 {name=C1B2 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} -630 550 0 0 {name=l_C1B2_c0 sig_type=std_logic lab=VGn}
C {lab_pin.sym} -630 610 0 0 {name=l_C1B2_c1 sig_type=std_logic lab=out1p}
T {C1 unit} -780 625 0 0 0.13 0.13 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -210 580 0 1 {name=C1B3 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} -210 550 0 0 {name=l_C1B3_c0 sig_type=std_logic lab=VGn}
C {lab_pin.sym} -210 610 0 0 {name=l_C1B3_c1 sig_type=std_logic lab=out1p}
T {C1 unit} -360 625 0 0 0.13 0.13 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 210 580 0 1 {name=C1B4 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 210 550 0 0 {name=l_C1B4_c0 sig_type=std_logic lab=VGn}
C {lab_pin.sym} 210 610 0 0 {name=l_C1B4_c1 sig_type=std_logic lab=out1p}
T {C1 unit} 60 625 0 0 0.13 0.13 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 630 580 0 1 {name=C1B5 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 630 550 0 0 {name=l_C1B5_c0 sig_type=std_logic lab=VGn}
C {lab_pin.sym} 630 610 0 0 {name=l_C1B5_c1 sig_type=std_logic lab=out1p}
T {C1 unit} 480 625 0 0 0.13 0.13 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1050 580 0 1 {name=C1B6 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1050 550 0 0 {name=l_C1B6_c0 sig_type=std_logic lab=VGn}
C {lab_pin.sym} 1050 610 0 0 {name=l_C1B6_c1 sig_type=std_logic lab=out1p}
T {C1 unit} 900 625 0 0 0.13 0.13 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -840 840 0 1 {name=C1B7 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} -840 810 0 0 {name=l_C1B7_c0 sig_type=std_logic lab=VGn}
C {lab_pin.sym} -840 870 0 0 {name=l_C1B7_c1 sig_type=std_logic lab=out1p}
T {C1 unit} -990 885 0 0 0.13 0.13 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -420 840 0 1 {name=C1B8 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} -420 810 0 0 {name=l_C1B8_c0 sig_type=std_logic lab=VGn}
C {lab_pin.sym} -420 870 0 0 {name=l_C1B8_c1 sig_type=std_logic lab=out1p}
T {C1 unit} -570 885 0 0 0.13 0.13 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 840 0 1 {name=C1B9 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 810 0 0 {name=l_C1B9_c0 sig_type=std_logic lab=VGn}
C {lab_pin.sym} 0 870 0 0 {name=l_C1B9_c1 sig_type=std_logic lab=out1p}
T {C1 unit} -150 885 0 0 0.13 0.13 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 840 0 1 {name=C1B10 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 420 810 0 0 {name=l_C1B10_c0 sig_type=std_logic lab=VGn}
C {lab_pin.sym} 420 870 0 0 {name=l_C1B10_c1 sig_type=std_logic lab=out1p}
T {C1 unit} 270 885 0 0 0.13 0.13 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 840 0 1 {name=C1B11 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 840 810 0 0 {name=l_C1B11_c0 sig_type=std_logic lab=VGn}
C {lab_pin.sym} 840 870 0 0 {name=l_C1B11_c1 sig_type=std_logic lab=out1p}
T {C1 unit} 690 885 0 0 0.13 0.13 {}
T {Reset driver} -1100 1160 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} -630 1260 0 0 {name=MI1N W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -610 1230 0 0 {name=l_MI1N_D sig_type=std_logic lab=rstb}
C {lab_pin.sym} -650 1260 0 1 {name=l_MI1N_G sig_type=std_logic lab=rst_int}
C {lab_pin.sym} -610 1290 0 0 {name=l_MI1N_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} -610 1260 0 0 {name=l_MI1N_B sig_type=std_logic lab=VSS}
T {minimum inverter: drives only the reset gates} -780 1305 0 0 0.13 0.13 {}
C {sky130_fd_pr/pfet_01v8.sym} -210 1260 0 0 {name=MI1P W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -190 1290 0 0 {name=l_MI1P_D sig_type=std_logic lab=rstb}
C {lab_pin.sym} -230 1260 0 1 {name=l_MI1P_G sig_type=std_logic lab=rst_int}
C {lab_pin.sym} -190 1230 0 0 {name=l_MI1P_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} -190 1260 0 0 {name=l_MI1P_B sig_type=std_logic lab=VDD}
T {2:1 for the hole mobility} -360 1305 0 0 0.13 0.13 {}
C {sky130_fd_pr/nfet_01v8.sym} 210 1260 0 0 {name=MI2N W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 230 1230 0 0 {name=l_MI2N_D sig_type=std_logic lab=rstd}
C {lab_pin.sym} 190 1260 0 1 {name=l_MI2N_G sig_type=std_logic lab=rstb}
C {lab_pin.sym} 230 1290 0 0 {name=l_MI2N_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 230 1260 0 0 {name=l_MI2N_B sig_type=std_logic lab=VSS}
T {second inverter: rst in phase} 60 1305 0 0 0.13 0.13 {}
C {sky130_fd_pr/pfet_01v8.sym} 630 1260 0 0 {name=MI2P W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 650 1290 0 0 {name=l_MI2P_D sig_type=std_logic lab=rstd}
C {lab_pin.sym} 610 1260 0 1 {name=l_MI2P_G sig_type=std_logic lab=rstb}
C {lab_pin.sym} 650 1230 0 0 {name=l_MI2P_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 650 1260 0 0 {name=l_MI2P_B sig_type=std_logic lab=VDD}
T {2:1} 480 1305 0 0 0.13 0.13 {}
T {Reset switches, one across each C1} -1100 1580 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -420 1680 0 0 {name=MRA W=16 L=0.15 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -400 1650 0 0 {name=l_MRA_D sig_type=std_logic lab=VGp}
C {lab_pin.sym} -440 1680 0 1 {name=l_MRA_G sig_type=std_logic lab=rstd}
C {lab_pin.sym} -400 1710 0 0 {name=l_MRA_S sig_type=std_logic lab=out1n}
C {lab_pin.sym} -400 1680 0 0 {name=l_MRA_B sig_type=std_logic lab=VSS}
T {shorts C1 so ota1 holds VGp = out1n at its
reset common mode (0.36 VDD, near the summing
nodes' 0.6 V), where the NMOS alone conducts;
about 140 Ohm at ss_cold: 12 uA of sensor
current leaves 1.7 mV on v1} -570 1725 0 0 0.13 0.13 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 1680 0 1 {name=MRB W=16 L=0.15 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 400 1650 0 1 {name=l_MRB_D sig_type=std_logic lab=VGn}
C {lab_pin.sym} 440 1680 0 0 {name=l_MRB_G sig_type=std_logic lab=rstd}
C {lab_pin.sym} 400 1710 0 1 {name=l_MRB_S sig_type=std_logic lab=out1p}
C {lab_pin.sym} 400 1680 0 1 {name=l_MRB_B sig_type=std_logic lab=VSS}
T {the mirror of MRA, VGn to out1p} 270 1725 0 0 0.13 0.13 {}
T {Wire loads} -1100 2000 0 0 0.4 0.4 {}
C {capa.sym} -630 2100 0 0 {name=Cw_VGp m=1 value=100f}
C {lab_pin.sym} -630 2070 0 0 {name=l_Cw_VGp_p sig_type=std_logic lab=VGp}
C {lab_pin.sym} -630 2130 0 0 {name=l_Cw_VGp_m sig_type=std_logic lab=VSS}
T {summing node: routing from the resistor array
to OTA1's input chopper} -780 2145 0 0 0.13 0.13 {}
C {capa.sym} -210 2100 0 0 {name=Cw_VGn m=1 value=100f}
C {lab_pin.sym} -210 2070 0 0 {name=l_Cw_VGn_p sig_type=std_logic lab=VGn}
C {lab_pin.sym} -210 2130 0 0 {name=l_Cw_VGn_m sig_type=std_logic lab=VSS}
T {the same, other side} -360 2145 0 0 0.13 0.13 {}
C {capa.sym} 210 2100 0 0 {name=Cw_out1p m=1 value=50f}
C {lab_pin.sym} 210 2070 0 0 {name=l_Cw_out1p_p sig_type=std_logic lab=out1p}
C {lab_pin.sym} 210 2130 0 0 {name=l_Cw_out1p_m sig_type=std_logic lab=VSS}
T {out1 routing to C1, R2 and the CMFB resistors} 60 2145 0 0 0.13 0.13 {}
C {capa.sym} 630 2100 0 0 {name=Cw_out1n m=1 value=50f}
C {lab_pin.sym} 630 2070 0 0 {name=l_Cw_out1n_p sig_type=std_logic lab=out1n}
C {lab_pin.sym} 630 2130 0 0 {name=l_Cw_out1n_m sig_type=std_logic lab=VSS}
T {the same, other side} 480 2145 0 0 0.13 0.13 {}
