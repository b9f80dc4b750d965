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
C {iopin.sym} -1600 -80 0 0 {name=p6 lab=VDD}
C {iopin.sym} -1600 -40 0 0 {name=p7 lab=VSS}
T {fb drivers} -1100 -200 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} -630 -100 0 0 {name=MD1N W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -610 -130 0 0 {name=l_MD1N_D sig_type=std_logic lab=fbb}
C {lab_pin.sym} -650 -100 0 1 {name=l_MD1N_G sig_type=std_logic lab=fb}
C {lab_pin.sym} -610 -70 0 0 {name=l_MD1N_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} -610 -100 0 0 {name=l_MD1N_B sig_type=std_logic lab=VSS}
T {inverter: fb complement, drives four unit
gates (about 40 fF)} -780 -55 0 0 0.13 0.13 {}
C {sky130_fd_pr/pfet_01v8.sym} -210 -100 0 0 {name=MD1P W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -190 -70 0 0 {name=l_MD1P_D sig_type=std_logic lab=fbb}
C {lab_pin.sym} -230 -100 0 1 {name=l_MD1P_G sig_type=std_logic lab=fb}
C {lab_pin.sym} -190 -130 0 0 {name=l_MD1P_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} -190 -100 0 0 {name=l_MD1P_B sig_type=std_logic lab=VDD}
T {2:1 for the hole mobility} -360 -55 0 0 0.13 0.13 {}
C {sky130_fd_pr/nfet_01v8.sym} 210 -100 0 0 {name=MD2N W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 230 -130 0 0 {name=l_MD2N_D sig_type=std_logic lab=fbd}
C {lab_pin.sym} 190 -100 0 1 {name=l_MD2N_G sig_type=std_logic lab=fbb}
C {lab_pin.sym} 230 -70 0 0 {name=l_MD2N_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 230 -100 0 0 {name=l_MD2N_B sig_type=std_logic lab=VSS}
T {second inverter: fb in phase} 60 -55 0 0 0.13 0.13 {}
C {sky130_fd_pr/pfet_01v8.sym} 630 -100 0 0 {name=MD2P W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 650 -70 0 0 {name=l_MD2P_D sig_type=std_logic lab=fbd}
C {lab_pin.sym} 610 -100 0 1 {name=l_MD2P_G sig_type=std_logic lab=fbb}
C {lab_pin.sym} 650 -130 0 0 {name=l_MD2P_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 650 -100 0 0 {name=l_MD2P_B sig_type=std_logic lab=VDD}
T {2:1} 480 -55 0 0 0.13 0.13 {}
T {Crossing: A and B to the summing nodes} -1100 220 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -630 320 0 0 {name=MAN1 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -610 290 0 0 {name=l_MAN1_D sig_type=std_logic lab=A}
C {lab_pin.sym} -650 320 0 1 {name=l_MAN1_G sig_type=std_logic lab=fbd}
C {lab_pin.sym} -610 350 0 0 {name=l_MAN1_S sig_type=std_logic lab=VGn}
C {lab_pin.sym} -610 320 0 0 {name=l_MAN1_B sig_type=std_logic lab=VSS}
T {A to VGn (fb = 1), unit 1 of 2} -780 365 0 0 0.13 0.13 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -210 320 0 0 {name=MAN2 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -190 290 0 0 {name=l_MAN2_D sig_type=std_logic lab=A}
C {lab_pin.sym} -230 320 0 1 {name=l_MAN2_G sig_type=std_logic lab=fbd}
C {lab_pin.sym} -190 350 0 0 {name=l_MAN2_S sig_type=std_logic lab=VGn}
C {lab_pin.sym} -190 320 0 0 {name=l_MAN2_B sig_type=std_logic lab=VSS}
T {unit 2: two units carry the two feedback
units' current} -360 365 0 0 0.13 0.13 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 210 320 0 0 {name=MBP1 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 230 290 0 0 {name=l_MBP1_D sig_type=std_logic lab=B}
C {lab_pin.sym} 190 320 0 1 {name=l_MBP1_G sig_type=std_logic lab=fbd}
C {lab_pin.sym} 230 350 0 0 {name=l_MBP1_S sig_type=std_logic lab=VGp}
C {lab_pin.sym} 230 320 0 0 {name=l_MBP1_B sig_type=std_logic lab=VSS}
T {B to VGp (fb = 1), unit 1 of 2} 60 365 0 0 0.13 0.13 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 630 320 0 0 {name=MBP2 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 650 290 0 0 {name=l_MBP2_D sig_type=std_logic lab=B}
C {lab_pin.sym} 610 320 0 1 {name=l_MBP2_G sig_type=std_logic lab=fbd}
C {lab_pin.sym} 650 350 0 0 {name=l_MBP2_S sig_type=std_logic lab=VGp}
C {lab_pin.sym} 650 320 0 0 {name=l_MBP2_B sig_type=std_logic lab=VSS}
T {unit 2} 480 365 0 0 0.13 0.13 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -630 580 0 0 {name=MAP1 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -610 550 0 0 {name=l_MAP1_D sig_type=std_logic lab=A}
C {lab_pin.sym} -650 580 0 1 {name=l_MAP1_G sig_type=std_logic lab=fbb}
C {lab_pin.sym} -610 610 0 0 {name=l_MAP1_S sig_type=std_logic lab=VGp}
C {lab_pin.sym} -610 580 0 0 {name=l_MAP1_B sig_type=std_logic lab=VSS}
T {A to VGp (fb = 0), unit 1 of 2} -780 625 0 0 0.13 0.13 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -210 580 0 0 {name=MAP2 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -190 550 0 0 {name=l_MAP2_D sig_type=std_logic lab=A}
C {lab_pin.sym} -230 580 0 1 {name=l_MAP2_G sig_type=std_logic lab=fbb}
C {lab_pin.sym} -190 610 0 0 {name=l_MAP2_S sig_type=std_logic lab=VGp}
C {lab_pin.sym} -190 580 0 0 {name=l_MAP2_B sig_type=std_logic lab=VSS}
T {unit 2} -360 625 0 0 0.13 0.13 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 210 580 0 0 {name=MBN1 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 230 550 0 0 {name=l_MBN1_D sig_type=std_logic lab=B}
C {lab_pin.sym} 190 580 0 1 {name=l_MBN1_G sig_type=std_logic lab=fbb}
C {lab_pin.sym} 230 610 0 0 {name=l_MBN1_S sig_type=std_logic lab=VGn}
C {lab_pin.sym} 230 580 0 0 {name=l_MBN1_B sig_type=std_logic lab=VSS}
T {B to VGn (fb = 0), unit 1 of 2} 60 625 0 0 0.13 0.13 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 630 580 0 0 {name=MBN2 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 650 550 0 0 {name=l_MBN2_D sig_type=std_logic lab=B}
C {lab_pin.sym} 610 580 0 1 {name=l_MBN2_G sig_type=std_logic lab=fbb}
C {lab_pin.sym} 650 610 0 0 {name=l_MBN2_S sig_type=std_logic lab=VGn}
C {lab_pin.sym} 650 580 0 0 {name=l_MBN2_B sig_type=std_logic lab=VSS}
T {unit 2} 480 625 0 0 0.13 0.13 {}
T {Wire loads} -1100 900 0 0 0.4 0.4 {}
C {capa.sym} -210 1000 0 0 {name=Cw_A m=1 value=30f}
C {lab_pin.sym} -210 970 0 0 {name=l_Cw_A_p sig_type=std_logic lab=A}
C {lab_pin.sym} -210 1030 0 0 {name=l_Cw_A_m sig_type=std_logic lab=VSS}
T {routing from the feedback resistors to the
switches} -360 1045 0 0 0.13 0.13 {}
C {capa.sym} 210 1000 0 0 {name=Cw_B m=1 value=30f}
C {lab_pin.sym} 210 970 0 0 {name=l_Cw_B_p sig_type=std_logic lab=B}
C {lab_pin.sym} 210 1030 0 0 {name=l_Cw_B_m sig_type=std_logic lab=VSS}
T {the same for B} 60 1045 0 0 0.13 0.13 {}
