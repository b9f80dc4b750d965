v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {ota1: chopped two-stage Miller OTA, first integrator} -1600 -400 0 0 0.6 0.6 {}
C {iopin.sym} -1600 -280 0 0 {name=p1 lab=VGp}
C {iopin.sym} -1600 -240 0 0 {name=p2 lab=VGn}
C {opin.sym} -1600 -200 0 0 {name=p3 lab=out1p}
C {opin.sym} -1600 -160 0 0 {name=p4 lab=out1n}
C {ipin.sym} -1600 -120 0 0 {name=p5 lab=chop}
C {ipin.sym} -1600 -80 0 0 {name=p6 lab=vcm1}
C {iopin.sym} -1600 -40 0 0 {name=p7 lab=ib1}
C {iopin.sym} -1600 0 0 0 {name=p8 lab=VDD}
C {iopin.sym} -1600 40 0 0 {name=p9 lab=VSS}
T {PMOS: bias, loads, top sources and tail} -1100 -200 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -1260 -100 0 0 {name=MPB W=16 L=1 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1240 -70 0 0 {name=l_MPB_D sig_type=std_logic lab=ib1}
C {lab_pin.sym} -1280 -100 0 1 {name=l_MPB_G sig_type=std_logic lab=ib1}
C {lab_pin.sym} -1240 -130 0 0 {name=l_MPB_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} -1240 -100 0 0 {name=l_MPB_B sig_type=std_logic lab=VDD}
T {unit PMOS (4 fingers of 4 um, 2.5 uA each): 10
uA diode, Vov about 0.13 V so every PMOS
source keeps headroom at ss_cold} -1410 -55 0 0 0.13 0.13 {}
C {sky130_fd_pr/pfet_01v8.sym} -840 -100 0 0 {name=MPBN W=16 L=1 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -820 -70 0 0 {name=l_MPBN_D sig_type=std_logic lab=nb}
C {lab_pin.sym} -860 -100 0 1 {name=l_MPBN_G sig_type=std_logic lab=ib1}
C {lab_pin.sym} -820 -130 0 0 {name=l_MPBN_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} -820 -100 0 0 {name=l_MPBN_B sig_type=std_logic lab=VDD}
T {one unit, 10 uA into the NMOS reference diode} -990 -55 0 0 0.13 0.13 {}
C {sky130_fd_pr/pfet_01v8.sym} -420 -100 0 0 {name=MPBC W=4 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -400 -70 0 0 {name=l_MPBC_D sig_type=std_logic lab=ncas}
C {lab_pin.sym} -440 -100 0 1 {name=l_MPBC_G sig_type=std_logic lab=ib1}
C {lab_pin.sym} -400 -130 0 0 {name=l_MPBC_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} -400 -100 0 0 {name=l_MPBC_B sig_type=std_logic lab=VDD}
T {2.5 uA into the NMOS cascode-gate diode} -570 -55 0 0 0.13 0.13 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -100 0 0 {name=MPCB W=1 L=6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -70 0 0 {name=l_MPCB_D sig_type=std_logic lab=pcas}
C {lab_pin.sym} -20 -100 0 1 {name=l_MPCB_G sig_type=std_logic lab=pcas}
C {lab_pin.sym} 20 -130 0 0 {name=l_MPCB_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -100 0 0 {name=l_MPCB_B sig_type=std_logic lab=VDD}
T {long, narrow lvt diode: Vsg about 0.3 V above
the lvt cascodes' so the top sources keep 0.3
V} -150 -55 0 0 0.13 0.13 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 -100 0 0 {name=MPD1 W=8 L=1 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 -70 0 0 {name=l_MPD1_D sig_type=std_logic lab=cmc}
C {lab_pin.sym} 820 -100 0 1 {name=l_MPD1_G sig_type=std_logic lab=cmc}
C {lab_pin.sym} 860 -130 0 0 {name=l_MPD1_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 860 -100 0 0 {name=l_MPD1_B sig_type=std_logic lab=VDD}
T {diode: cmc rises with out1's common mode
falling; copied 1:1 into MPTCP/MPTCN} 690 -55 0 0 0.13 0.13 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 -100 0 0 {name=MPD2 W=8 L=1 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 -70 0 0 {name=l_MPD2_D sig_type=std_logic lab=ed}
C {lab_pin.sym} 1240 -100 0 1 {name=l_MPD2_G sig_type=std_logic lab=ed}
C {lab_pin.sym} 1280 -130 0 0 {name=l_MPD2_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280 -100 0 0 {name=l_MPD2_B sig_type=std_logic lab=VDD}
T {matching diode on the reference side} 1110 -55 0 0 0.13 0.13 {}
C {sky130_fd_pr/pfet_01v8.sym} -1260 160 0 0 {name=MPLP W=64 L=1 nf=16 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1240 190 0 0 {name=l_MPLP_D sig_type=std_logic lab=out1p}
C {lab_pin.sym} -1280 160 0 1 {name=l_MPLP_G sig_type=std_logic lab=ib1}
C {lab_pin.sym} -1240 130 0 0 {name=l_MPLP_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} -1240 160 0 0 {name=l_MPLP_B sig_type=std_logic lab=VDD}
T {4 units, 40 uA; L = 1 um for output resistance} -1410 205 0 0 0.13 0.13 {}
C {sky130_fd_pr/pfet_01v8.sym} -840 160 0 0 {name=MPTFP W=8 L=1 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -820 190 0 0 {name=l_MPTFP_D sig_type=std_logic lab=Tp}
C {lab_pin.sym} -860 160 0 1 {name=l_MPTFP_G sig_type=std_logic lab=ib1}
C {lab_pin.sym} -820 130 0 0 {name=l_MPTFP_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} -820 160 0 0 {name=l_MPTFP_B sig_type=std_logic lab=VDD}
T {two unit fingers, 5 uA fixed} -990 205 0 0 0.13 0.13 {}
C {sky130_fd_pr/pfet_01v8.sym} -420 160 0 0 {name=MPTCP W=8 L=1 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -400 190 0 0 {name=l_MPTCP_D sig_type=std_logic lab=Tp}
C {lab_pin.sym} -440 160 0 1 {name=l_MPTCP_G sig_type=std_logic lab=cmc}
C {lab_pin.sym} -400 130 0 0 {name=l_MPTCP_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} -400 160 0 0 {name=l_MPTCP_B sig_type=std_logic lab=VDD}
T {CMFB-controlled half, a 1:1 copy of the error
amp's diode (5 uA at balance)} -570 205 0 0 0.13 0.13 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 160 0 0 {name=MTAIL W=96 L=1 nf=24 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 190 0 0 {name=l_MTAIL_D sig_type=std_logic lab=cs}
C {lab_pin.sym} -20 160 0 1 {name=l_MTAIL_G sig_type=std_logic lab=ib1}
C {lab_pin.sym} 20 130 0 0 {name=l_MTAIL_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 160 0 0 {name=l_MTAIL_B sig_type=std_logic lab=VDD}
T {6 units, 60 uA; Vdsat about 0.13 V leaves
headroom at ss_cold (pair source near 1.2 V)} -150 205 0 0 0.13 0.13 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 160 0 1 {name=MPTCN W=8 L=1 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 190 0 1 {name=l_MPTCN_D sig_type=std_logic lab=Tn}
C {lab_pin.sym} 440 160 0 0 {name=l_MPTCN_G sig_type=std_logic lab=cmc}
C {lab_pin.sym} 400 130 0 1 {name=l_MPTCN_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 160 0 1 {name=l_MPTCN_B sig_type=std_logic lab=VDD}
T {CMFB-controlled half, other side} 270 205 0 0 0.13 0.13 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 160 0 1 {name=MPTFN W=8 L=1 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 190 0 1 {name=l_MPTFN_D sig_type=std_logic lab=Tn}
C {lab_pin.sym} 860 160 0 0 {name=l_MPTFN_G sig_type=std_logic lab=ib1}
C {lab_pin.sym} 820 130 0 1 {name=l_MPTFN_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 160 0 1 {name=l_MPTFN_B sig_type=std_logic lab=VDD}
T {5 uA fixed, other side} 690 205 0 0 0.13 0.13 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 160 0 1 {name=MPLN W=64 L=1 nf=16 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 190 0 1 {name=l_MPLN_D sig_type=std_logic lab=out1n}
C {lab_pin.sym} 1280 160 0 0 {name=l_MPLN_G sig_type=std_logic lab=ib1}
C {lab_pin.sym} 1240 130 0 1 {name=l_MPLN_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1240 160 0 1 {name=l_MPLN_B sig_type=std_logic lab=VDD}
T {the other load} 1110 205 0 0 0.13 0.13 {}
T {PMOS chopper and cascodes} -1100 480 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1050 580 0 0 {name=MPCP W=8 L=0.5 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -1030 610 0 0 {name=l_MPCP_D sig_type=std_logic lab=Ap}
C {lab_pin.sym} -1070 580 0 1 {name=l_MPCP_G sig_type=std_logic lab=pcas}
C {lab_pin.sym} -1030 550 0 0 {name=l_MPCP_S sig_type=std_logic lab=Up}
C {lab_pin.sym} -1030 580 0 0 {name=l_MPCP_B sig_type=std_logic lab=VDD}
T {10 uA; lvt so that its gate stays well above
VSS at ss_cold} -1200 625 0 0 0.13 0.13 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -630 580 0 0 {name=MCP1 W=8 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -610 610 0 0 {name=l_MCP1_D sig_type=std_logic lab=Up}
C {lab_pin.sym} -650 580 0 1 {name=l_MCP1_G sig_type=std_logic lab=ph2}
C {lab_pin.sym} -610 550 0 0 {name=l_MCP1_S sig_type=std_logic lab=Tp}
C {lab_pin.sym} -610 580 0 0 {name=l_MCP1_B sig_type=std_logic lab=VDD}
T {straight; lvt at its least L (0.35): 0.55 V of
overdrive at ss_cold, Ron about 1 kOhm, 10 mV at
10 uA; W = 8, since a wider switch's capacitance
on Tp and Up added chop charge} -780 625 0 0 0.13 0.13 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -210 580 0 0 {name=MCP3 W=8 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -190 610 0 0 {name=l_MCP3_D sig_type=std_logic lab=Un}
C {lab_pin.sym} -230 580 0 1 {name=l_MCP3_G sig_type=std_logic lab=ph1}
C {lab_pin.sym} -190 550 0 0 {name=l_MCP3_S sig_type=std_logic lab=Tp}
C {lab_pin.sym} -190 580 0 0 {name=l_MCP3_B sig_type=std_logic lab=VDD}
T {crossed} -360 625 0 0 0.13 0.13 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 210 580 0 1 {name=MCP4 W=8 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 190 610 0 1 {name=l_MCP4_D sig_type=std_logic lab=Up}
C {lab_pin.sym} 230 580 0 0 {name=l_MCP4_G sig_type=std_logic lab=ph1}
C {lab_pin.sym} 190 550 0 1 {name=l_MCP4_S sig_type=std_logic lab=Tn}
C {lab_pin.sym} 190 580 0 1 {name=l_MCP4_B sig_type=std_logic lab=VDD}
T {crossed} 60 625 0 0 0.13 0.13 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 630 580 0 1 {name=MCP2 W=8 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 610 610 0 1 {name=l_MCP2_D sig_type=std_logic lab=Un}
C {lab_pin.sym} 650 580 0 0 {name=l_MCP2_G sig_type=std_logic lab=ph2}
C {lab_pin.sym} 610 550 0 1 {name=l_MCP2_S sig_type=std_logic lab=Tn}
C {lab_pin.sym} 610 580 0 1 {name=l_MCP2_B sig_type=std_logic lab=VDD}
T {straight} 480 625 0 0 0.13 0.13 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1050 580 0 1 {name=MPCN W=8 L=0.5 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1030 610 0 1 {name=l_MPCN_D sig_type=std_logic lab=An}
C {lab_pin.sym} 1070 580 0 0 {name=l_MPCN_G sig_type=std_logic lab=pcas}
C {lab_pin.sym} 1030 550 0 1 {name=l_MPCN_S sig_type=std_logic lab=Un}
C {lab_pin.sym} 1030 580 0 1 {name=l_MPCN_B sig_type=std_logic lab=VDD}
T {the other cascode} 900 625 0 0 0.13 0.13 {}
T {Input chopper and pair} -1100 900 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -630 1000 0 0 {name=MCI1 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -610 970 0 0 {name=l_MCI1_D sig_type=std_logic lab=gp}
C {lab_pin.sym} -650 1000 0 1 {name=l_MCI1_G sig_type=std_logic lab=ph1}
C {lab_pin.sym} -610 1030 0 0 {name=l_MCI1_S sig_type=std_logic lab=VGp}
C {lab_pin.sym} -610 1000 0 0 {name=l_MCI1_B sig_type=std_logic lab=VSS}
T {straight; 4 um: Ron about 250 ohm at tt so its
thermal noise stays near 2 nV/rtHz, and only a
few fF on the summing node} -780 1045 0 0 0.13 0.13 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -210 1000 0 0 {name=MCI3 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -190 970 0 0 {name=l_MCI3_D sig_type=std_logic lab=gn}
C {lab_pin.sym} -230 1000 0 1 {name=l_MCI3_G sig_type=std_logic lab=ph2}
C {lab_pin.sym} -190 1030 0 0 {name=l_MCI3_S sig_type=std_logic lab=VGp}
C {lab_pin.sym} -190 1000 0 0 {name=l_MCI3_B sig_type=std_logic lab=VSS}
T {crossed} -360 1045 0 0 0.13 0.13 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 210 1000 0 1 {name=MCI4 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 190 970 0 1 {name=l_MCI4_D sig_type=std_logic lab=gp}
C {lab_pin.sym} 230 1000 0 0 {name=l_MCI4_G sig_type=std_logic lab=ph2}
C {lab_pin.sym} 190 1030 0 1 {name=l_MCI4_S sig_type=std_logic lab=VGn}
C {lab_pin.sym} 190 1000 0 1 {name=l_MCI4_B sig_type=std_logic lab=VSS}
T {crossed} 60 1045 0 0 0.13 0.13 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 630 1000 0 1 {name=MCI2 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 610 970 0 1 {name=l_MCI2_D sig_type=std_logic lab=gn}
C {lab_pin.sym} 650 1000 0 0 {name=l_MCI2_G sig_type=std_logic lab=ph1}
C {lab_pin.sym} 610 1030 0 1 {name=l_MCI2_S sig_type=std_logic lab=VGn}
C {lab_pin.sym} 610 1000 0 1 {name=l_MCI2_B sig_type=std_logic lab=VSS}
T {straight, the other side} 480 1045 0 0 0.13 0.13 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -420 1260 0 0 {name=MP1 W=128 L=0.5 nf=32 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -400 1290 0 0 {name=l_MP1_D sig_type=std_logic lab=Fp}
C {lab_pin.sym} -440 1260 0 1 {name=l_MP1_G sig_type=std_logic lab=gp}
C {lab_pin.sym} -400 1230 0 0 {name=l_MP1_S sig_type=std_logic lab=cs}
C {lab_pin.sym} -400 1260 0 0 {name=l_MP1_B sig_type=std_logic lab=cs}
T {30 uA in weak inversion, gm about 0.5 mS for
GBW and thermal noise; 64 um2 so that its 1/f
noise stays under the row at 100 kHz with the
chopper static, yet Cgg stays near 0.2 pF for
the swapped charge per toggle; well on its
source} -570 1305 0 0 0.13 0.13 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 1260 0 1 {name=MP2 W=128 L=0.5 nf=32 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 400 1290 0 1 {name=l_MP2_D sig_type=std_logic lab=Fn}
C {lab_pin.sym} 440 1260 0 0 {name=l_MP2_G sig_type=std_logic lab=gn}
C {lab_pin.sym} 400 1230 0 1 {name=l_MP2_S sig_type=std_logic lab=cs}
C {lab_pin.sym} 400 1260 0 1 {name=l_MP2_B sig_type=std_logic lab=cs}
T {the pair's other half} 270 1305 0 0 0.13 0.13 {}
T {Output chopper} -1100 1580 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} -630 1680 0 0 {name=MCO1 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -610 1650 0 0 {name=l_MCO1_D sig_type=std_logic lab=Sp}
C {lab_pin.sym} -650 1680 0 1 {name=l_MCO1_G sig_type=std_logic lab=ph2b}
C {lab_pin.sym} -610 1710 0 0 {name=l_MCO1_S sig_type=std_logic lab=Fp}
C {lab_pin.sym} -610 1680 0 0 {name=l_MCO1_B sig_type=std_logic lab=VSS}
T {straight; at 0.33 V an NMOS has 1 V of
overdrive: Ron about 150 ohm, 2 mV at 10 uA} -780 1725 0 0 0.13 0.13 {}
C {sky130_fd_pr/nfet_01v8.sym} -210 1680 0 0 {name=MCO3 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -190 1650 0 0 {name=l_MCO3_D sig_type=std_logic lab=Sn}
C {lab_pin.sym} -230 1680 0 1 {name=l_MCO3_G sig_type=std_logic lab=ph1b}
C {lab_pin.sym} -190 1710 0 0 {name=l_MCO3_S sig_type=std_logic lab=Fp}
C {lab_pin.sym} -190 1680 0 0 {name=l_MCO3_B sig_type=std_logic lab=VSS}
T {crossed} -360 1725 0 0 0.13 0.13 {}
C {sky130_fd_pr/nfet_01v8.sym} 210 1680 0 1 {name=MCO4 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 190 1650 0 1 {name=l_MCO4_D sig_type=std_logic lab=Sp}
C {lab_pin.sym} 230 1680 0 0 {name=l_MCO4_G sig_type=std_logic lab=ph1b}
C {lab_pin.sym} 190 1710 0 1 {name=l_MCO4_S sig_type=std_logic lab=Fn}
C {lab_pin.sym} 190 1680 0 1 {name=l_MCO4_B sig_type=std_logic lab=VSS}
T {crossed} 60 1725 0 0 0.13 0.13 {}
C {sky130_fd_pr/nfet_01v8.sym} 630 1680 0 1 {name=MCO2 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 610 1650 0 1 {name=l_MCO2_D sig_type=std_logic lab=Sn}
C {lab_pin.sym} 650 1680 0 0 {name=l_MCO2_G sig_type=std_logic lab=ph2b}
C {lab_pin.sym} 610 1710 0 1 {name=l_MCO2_S sig_type=std_logic lab=Fn}
C {lab_pin.sym} 610 1680 0 1 {name=l_MCO2_B sig_type=std_logic lab=VSS}
T {straight} 480 1725 0 0 0.13 0.13 {}
T {Second stage, Miller compensation, NMOS cascodes} -1100 2000 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1890 2100 0 0 {name=CCP1 W=28 L=28 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} -1890 2070 0 0 {name=l_CCP1_c0 sig_type=std_logic lab=zp}
C {lab_pin.sym} -1890 2130 0 0 {name=l_CCP1_c1 sig_type=std_logic lab=out1p}
T {half of Cc (28 x 28 um, 1.6 pF): Cc about 3.2
pF, the loaded gain falls through 1 near 17
MHz at tt} -2040 2145 0 0 0.13 0.13 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1470 2100 0 0 {name=CCP2 W=28 L=28 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} -1470 2070 0 0 {name=l_CCP2_c0 sig_type=std_logic lab=zp}
C {lab_pin.sym} -1470 2130 0 0 {name=l_CCP2_c1 sig_type=std_logic lab=out1p}
T {second half of Cc} -1620 2145 0 0 0.13 0.13 {}
C {sky130_fd_pr/res_high_po_1p41.sym} -1050 2100 0 0 {name=RZP L=11.3 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} -1050 2070 0 0 {name=l_RZP_P sig_type=std_logic lab=zp}
C {lab_pin.sym} -1050 2130 0 0 {name=l_RZP_M sig_type=std_logic lab=Ap}
C {lab_pin.sym} -1070 2100 0 1 {name=l_RZP_B sig_type=std_logic lab=VSS}
T {nulling resistor about 3 kOhm, near (1 +
CL/Cc)/gm2: moves the right-half-plane zero
out} -1200 2145 0 0 0.13 0.13 {}
C {sky130_fd_pr/nfet_01v8.sym} -630 2100 0 0 {name=M2P W=16 L=0.5 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -610 2070 0 0 {name=l_M2P_D sig_type=std_logic lab=out1p}
C {lab_pin.sym} -650 2100 0 1 {name=l_M2P_G sig_type=std_logic lab=Ap}
C {lab_pin.sym} -610 2130 0 0 {name=l_M2P_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} -610 2100 0 0 {name=l_M2P_B sig_type=std_logic lab=VSS}
T {40 uA, gm about 0.64 mS: puts the output pole
well above the GBW} -780 2145 0 0 0.13 0.13 {}
C {sky130_fd_pr/nfet_01v8.sym} -210 2100 0 0 {name=MNCP W=32 L=2 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -190 2070 0 0 {name=l_MNCP_D sig_type=std_logic lab=Ap}
C {lab_pin.sym} -230 2100 0 1 {name=l_MNCP_G sig_type=std_logic lab=ncas}
C {lab_pin.sym} -190 2130 0 0 {name=l_MNCP_S sig_type=std_logic lab=Sp}
C {lab_pin.sym} -190 2100 0 0 {name=l_MNCP_B sig_type=std_logic lab=VSS}
T {10 uA; outside every chopper, so its 1/f noise
stays in band: 64 um2 and a low gm (W = 8, L =
0.5 gave 48 nV/rtHz at 100 Hz at the input);
wide for a low Vdsat at ff_hot} -360 2145 0 0 0.13 0.13 {}
C {sky130_fd_pr/nfet_01v8.sym} 210 2100 0 1 {name=MNCN W=32 L=2 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 190 2070 0 1 {name=l_MNCN_D sig_type=std_logic lab=An}
C {lab_pin.sym} 230 2100 0 0 {name=l_MNCN_G sig_type=std_logic lab=ncas}
C {lab_pin.sym} 190 2130 0 1 {name=l_MNCN_S sig_type=std_logic lab=Sn}
C {lab_pin.sym} 190 2100 0 1 {name=l_MNCN_B sig_type=std_logic lab=VSS}
T {the other cascode} 60 2145 0 0 0.13 0.13 {}
C {sky130_fd_pr/nfet_01v8.sym} 630 2100 0 1 {name=M2N W=16 L=0.5 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 610 2070 0 1 {name=l_M2N_D sig_type=std_logic lab=out1n}
C {lab_pin.sym} 650 2100 0 0 {name=l_M2N_G sig_type=std_logic lab=An}
C {lab_pin.sym} 610 2130 0 1 {name=l_M2N_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 610 2100 0 1 {name=l_M2N_B sig_type=std_logic lab=VSS}
T {the other side} 480 2145 0 0 0.13 0.13 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1050 2100 0 1 {name=RZN L=11.3 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1050 2070 0 0 {name=l_RZN_P sig_type=std_logic lab=zn}
C {lab_pin.sym} 1050 2130 0 0 {name=l_RZN_M sig_type=std_logic lab=An}
C {lab_pin.sym} 1070 2100 0 0 {name=l_RZN_B sig_type=std_logic lab=VSS}
T {the other side} 900 2145 0 0 0.13 0.13 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1470 2100 0 1 {name=CCN2 W=28 L=28 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1470 2070 0 0 {name=l_CCN2_c0 sig_type=std_logic lab=zn}
C {lab_pin.sym} 1470 2130 0 0 {name=l_CCN2_c1 sig_type=std_logic lab=out1n}
T {second half of Cc} 1320 2145 0 0 0.13 0.13 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1890 2100 0 1 {name=CCN1 W=28 L=28 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1890 2070 0 0 {name=l_CCN1_c0 sig_type=std_logic lab=zn}
C {lab_pin.sym} 1890 2130 0 0 {name=l_CCN1_c1 sig_type=std_logic lab=out1n}
T {half of Cc, the other side} 1740 2145 0 0 0.13 0.13 {}
T {NMOS sinks} -1100 2420 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} -420 2520 0 0 {name=MNSP W=48 L=6 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -400 2490 0 0 {name=l_MNSP_D sig_type=std_logic lab=Fp}
C {lab_pin.sym} -440 2520 0 1 {name=l_MNSP_G sig_type=std_logic lab=nb}
C {lab_pin.sym} -400 2550 0 0 {name=l_MNSP_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} -400 2520 0 0 {name=l_MNSP_B sig_type=std_logic lab=VSS}
T {4 units, 40 uA: 30 uA of the pair plus 10 uA
of the cascode branch; L = 6 um for low gm and
288 um2 for low 1/f noise (W = 16, L = 2 gave
the largest noise term), wide for headroom} -570 2565 0 0 0.13 0.13 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 2520 0 1 {name=MNSN W=48 L=6 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 2490 0 1 {name=l_MNSN_D sig_type=std_logic lab=Fn}
C {lab_pin.sym} 440 2520 0 0 {name=l_MNSN_G sig_type=std_logic lab=nb}
C {lab_pin.sym} 400 2550 0 1 {name=l_MNSN_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 400 2520 0 1 {name=l_MNSN_B sig_type=std_logic lab=VSS}
T {the other sink} 270 2565 0 0 0.13 0.13 {}
T {Common-mode feedback} -1100 2840 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -1260 2940 0 0 {name=RSP L=322 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -1260 2910 0 0 {name=l_RSP_P sig_type=std_logic lab=out1p}
C {lab_pin.sym} -1260 2970 0 0 {name=l_RSP_M sig_type=std_logic lab=cms}
C {lab_pin.sym} -1280 2940 0 1 {name=l_RSP_B sig_type=std_logic lab=VSS}
T {about 300 kOhm: light load on out1 beside R2} -1410 2985 0 0 0.13 0.13 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -840 2940 0 0 {name=CSP W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} -840 2910 0 0 {name=l_CSP_c0 sig_type=std_logic lab=cms}
C {lab_pin.sym} -840 2970 0 0 {name=l_CSP_c1 sig_type=std_logic lab=out1p}
T {0.1 pF across each sense resistor: a zero that
cancels the sense node's pole} -990 2985 0 0 0.13 0.13 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -420 2940 0 0 {name=ME1 W=20 L=0.5 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -400 2910 0 0 {name=l_ME1_D sig_type=std_logic lab=cmc}
C {lab_pin.sym} -440 2940 0 1 {name=l_ME1_G sig_type=std_logic lab=cms}
C {lab_pin.sym} -400 2970 0 0 {name=l_ME1_S sig_type=std_logic lab=et}
C {lab_pin.sym} -400 2940 0 0 {name=l_ME1_B sig_type=std_logic lab=VSS}
T {lvt in weak inversion: Vgs about 0.55 V at
ss_cold keeps the tail in saturation with vcm1
= 0.89 V} -570 2985 0 0 0.13 0.13 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2940 0 0 {name=MET W=12 L=6 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2910 0 0 {name=l_MET_D sig_type=std_logic lab=et}
C {lab_pin.sym} -20 2940 0 1 {name=l_MET_G sig_type=std_logic lab=nb}
C {lab_pin.sym} 20 2970 0 0 {name=l_MET_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 2940 0 0 {name=l_MET_B sig_type=std_logic lab=VSS}
T {one NMOS unit, 10 uA tail} -150 2985 0 0 0.13 0.13 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 2940 0 1 {name=ME2 W=20 L=0.5 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 400 2910 0 1 {name=l_ME2_D sig_type=std_logic lab=ed}
C {lab_pin.sym} 440 2940 0 0 {name=l_ME2_G sig_type=std_logic lab=vcm1}
C {lab_pin.sym} 400 2970 0 1 {name=l_ME2_S sig_type=std_logic lab=et}
C {lab_pin.sym} 400 2940 0 1 {name=l_ME2_B sig_type=std_logic lab=VSS}
T {reference side, gate on vcm1} 270 2985 0 0 0.13 0.13 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 2940 0 1 {name=CSN W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 840 2910 0 0 {name=l_CSN_c0 sig_type=std_logic lab=cms}
C {lab_pin.sym} 840 2970 0 0 {name=l_CSN_c1 sig_type=std_logic lab=out1n}
T {the other side} 690 2985 0 0 0.13 0.13 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1260 2940 0 1 {name=RSN L=322 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1260 2910 0 0 {name=l_RSN_P sig_type=std_logic lab=out1n}
C {lab_pin.sym} 1260 2970 0 0 {name=l_RSN_M sig_type=std_logic lab=cms}
C {lab_pin.sym} 1280 2940 0 0 {name=l_RSN_B sig_type=std_logic lab=VSS}
T {the other sense resistor} 1110 2985 0 0 0.13 0.13 {}
T {NMOS bias} -1100 3260 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} -630 3360 0 0 {name=MNB W=12 L=6 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -610 3330 0 0 {name=l_MNB_D sig_type=std_logic lab=nbx}
C {lab_pin.sym} -650 3360 0 1 {name=l_MNB_G sig_type=std_logic lab=nb}
C {lab_pin.sym} -610 3390 0 0 {name=l_MNB_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} -610 3360 0 0 {name=l_MNB_B sig_type=std_logic lab=VSS}
T {NMOS unit (10 uA in 12 um x 6 um): long for
low gm and low 1/f noise in the sinks, wide
for a Vdsat near 0.18 V at tt} -780 3405 0 0 0.13 0.13 {}
C {sky130_fd_pr/nfet_01v8.sym} -210 3360 0 0 {name=MNBC W=32 L=2 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -190 3330 0 0 {name=l_MNBC_D sig_type=std_logic lab=nb}
C {lab_pin.sym} -230 3360 0 1 {name=l_MNBC_G sig_type=std_logic lab=ncas}
C {lab_pin.sym} -190 3390 0 0 {name=l_MNBC_S sig_type=std_logic lab=nbx}
C {lab_pin.sym} -190 3360 0 0 {name=l_MNBC_B sig_type=std_logic lab=VSS}
T {cascode of the reference, a copy of the sinks'
cascodes: the reference's Vds equals the
sinks', so their 4:1 ratio holds} -360 3405 0 0 0.13 0.13 {}
C {sky130_fd_pr/nfet_01v8.sym} 210 3360 0 0 {name=MNCB W=0.7 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 230 3330 0 0 {name=l_MNCB_D sig_type=std_logic lab=ncas}
C {lab_pin.sym} 190 3360 0 1 {name=l_MNCB_G sig_type=std_logic lab=ncas}
C {lab_pin.sym} 230 3390 0 0 {name=l_MNCB_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 230 3360 0 0 {name=l_MNCB_B sig_type=std_logic lab=VSS}
T {narrow diode at 2.5 uA, its Vov a multiple of
the cascodes' (both NMOS, so it tracks over
corners): F sits 0.33 to 0.44 V, at least 0.1
V over the sinks' Vdsat and under the
cascodes' limit at ff_hot} 60 3405 0 0 0.13 0.13 {}
C {sky130_fd_pr/nfet_01v8.sym} 630 3360 0 0 {name=MNBP W=3 L=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 650 3330 0 0 {name=l_MNBP_D sig_type=std_logic lab=pcas}
C {lab_pin.sym} 610 3360 0 1 {name=l_MNBP_G sig_type=std_logic lab=nb}
C {lab_pin.sym} 650 3390 0 0 {name=l_MNBP_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 650 3360 0 0 {name=l_MNBP_B sig_type=std_logic lab=VSS}
T {quarter unit, 2.5 uA out of the PMOS cascode-
gate diode} 480 3405 0 0 0.13 0.13 {}
T {Chop phases (ph1 straight, ph2 crossed)} -1100 3680 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} -1890 3780 0 0 {name=MI0N W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1870 3750 0 0 {name=l_MI0N_D sig_type=std_logic lab=chopb}
C {lab_pin.sym} -1910 3780 0 1 {name=l_MI0N_G sig_type=std_logic lab=chop}
C {lab_pin.sym} -1870 3810 0 0 {name=l_MI0N_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1870 3780 0 0 {name=l_MI0N_B sig_type=std_logic lab=VSS}
T {input inverter, minimum size} -2040 3825 0 0 0.13 0.13 {}
C {sky130_fd_pr/pfet_01v8.sym} -1470 3780 0 0 {name=MI0P W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1450 3810 0 0 {name=l_MI0P_D sig_type=std_logic lab=chopb}
C {lab_pin.sym} -1490 3780 0 1 {name=l_MI0P_G sig_type=std_logic lab=chop}
C {lab_pin.sym} -1450 3750 0 0 {name=l_MI0P_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} -1450 3780 0 0 {name=l_MI0P_B sig_type=std_logic lab=VDD}
T {2:1 for the hole mobility} -1620 3825 0 0 0.13 0.13 {}
C {sky130_fd_pr/nfet_01v8.sym} -1050 3780 0 0 {name=MA1N W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1030 3750 0 0 {name=l_MA1N_D sig_type=std_logic lab=n1}
C {lab_pin.sym} -1070 3780 0 1 {name=l_MA1N_G sig_type=std_logic lab=chop}
C {lab_pin.sym} -1030 3810 0 0 {name=l_MA1N_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1030 3780 0 0 {name=l_MA1N_B sig_type=std_logic lab=VSS}
T {NOR(chop, d2) gives ph1} -1200 3825 0 0 0.13 0.13 {}
C {sky130_fd_pr/nfet_01v8.sym} -630 3780 0 0 {name=MA2N W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -610 3750 0 0 {name=l_MA2N_D sig_type=std_logic lab=n1}
C {lab_pin.sym} -650 3780 0 1 {name=l_MA2N_G sig_type=std_logic lab=d2}
C {lab_pin.sym} -610 3810 0 0 {name=l_MA2N_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} -610 3780 0 0 {name=l_MA2N_B sig_type=std_logic lab=VSS}
T {NOR, second input} -780 3825 0 0 0.13 0.13 {}
C {sky130_fd_pr/pfet_01v8.sym} -210 3780 0 0 {name=MA1P W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -190 3810 0 0 {name=l_MA1P_D sig_type=std_logic lab=na}
C {lab_pin.sym} -230 3780 0 1 {name=l_MA1P_G sig_type=std_logic lab=chop}
C {lab_pin.sym} -190 3750 0 0 {name=l_MA1P_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} -190 3780 0 0 {name=l_MA1P_B sig_type=std_logic lab=VDD}
T {NOR series PMOS, twice wide} -360 3825 0 0 0.13 0.13 {}
C {sky130_fd_pr/pfet_01v8.sym} 210 3780 0 0 {name=MA2P W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 230 3810 0 0 {name=l_MA2P_D sig_type=std_logic lab=n1}
C {lab_pin.sym} 190 3780 0 1 {name=l_MA2P_G sig_type=std_logic lab=d2}
C {lab_pin.sym} 230 3750 0 0 {name=l_MA2P_S sig_type=std_logic lab=na}
C {lab_pin.sym} 230 3780 0 0 {name=l_MA2P_B sig_type=std_logic lab=VDD}
T {NOR series PMOS} 60 3825 0 0 0.13 0.13 {}
C {sky130_fd_pr/nfet_01v8.sym} 630 3780 0 0 {name=MB1N W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 650 3750 0 0 {name=l_MB1N_D sig_type=std_logic lab=n2}
C {lab_pin.sym} 610 3780 0 1 {name=l_MB1N_G sig_type=std_logic lab=chopb}
C {lab_pin.sym} 650 3810 0 0 {name=l_MB1N_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 650 3780 0 0 {name=l_MB1N_B sig_type=std_logic lab=VSS}
T {NOR(chopb, d1) gives ph2} 480 3825 0 0 0.13 0.13 {}
C {sky130_fd_pr/nfet_01v8.sym} 1050 3780 0 0 {name=MB2N W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1070 3750 0 0 {name=l_MB2N_D sig_type=std_logic lab=n2}
C {lab_pin.sym} 1030 3780 0 1 {name=l_MB2N_G sig_type=std_logic lab=d1}
C {lab_pin.sym} 1070 3810 0 0 {name=l_MB2N_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1070 3780 0 0 {name=l_MB2N_B sig_type=std_logic lab=VSS}
T {NOR, second input} 900 3825 0 0 0.13 0.13 {}
C {sky130_fd_pr/pfet_01v8.sym} 1470 3780 0 0 {name=MB1P W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1490 3810 0 0 {name=l_MB1P_D sig_type=std_logic lab=norb}
C {lab_pin.sym} 1450 3780 0 1 {name=l_MB1P_G sig_type=std_logic lab=chopb}
C {lab_pin.sym} 1490 3750 0 0 {name=l_MB1P_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1490 3780 0 0 {name=l_MB1P_B sig_type=std_logic lab=VDD}
T {NOR series PMOS} 1320 3825 0 0 0.13 0.13 {}
C {sky130_fd_pr/pfet_01v8.sym} 1890 3780 0 0 {name=MB2P W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1910 3810 0 0 {name=l_MB2P_D sig_type=std_logic lab=n2}
C {lab_pin.sym} 1870 3780 0 1 {name=l_MB2P_G sig_type=std_logic lab=d1}
C {lab_pin.sym} 1910 3750 0 0 {name=l_MB2P_S sig_type=std_logic lab=norb}
C {lab_pin.sym} 1910 3780 0 0 {name=l_MB2P_B sig_type=std_logic lab=VDD}
T {NOR series PMOS} 1740 3825 0 0 0.13 0.13 {}
C {sky130_fd_pr/nfet_01v8.sym} -1470 4040 0 0 {name=MA3N W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1450 4010 0 0 {name=l_MA3N_D sig_type=std_logic lab=ph1b}
C {lab_pin.sym} -1490 4040 0 1 {name=l_MA3N_G sig_type=std_logic lab=n1}
C {lab_pin.sym} -1450 4070 0 0 {name=l_MA3N_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1450 4040 0 0 {name=l_MA3N_B sig_type=std_logic lab=VSS}
T {buffer: ph1b drives the crossed output-chopper
NMOS} -1620 4085 0 0 0.13 0.13 {}
C {sky130_fd_pr/pfet_01v8.sym} -1050 4040 0 0 {name=MA3P W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1030 4070 0 0 {name=l_MA3P_D sig_type=std_logic lab=ph1b}
C {lab_pin.sym} -1070 4040 0 1 {name=l_MA3P_G sig_type=std_logic lab=n1}
C {lab_pin.sym} -1030 4010 0 0 {name=l_MA3P_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} -1030 4040 0 0 {name=l_MA3P_B sig_type=std_logic lab=VDD}
T {buffer} -1200 4085 0 0 0.13 0.13 {}
C {sky130_fd_pr/nfet_01v8.sym} -630 4040 0 0 {name=MA4N W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -610 4010 0 0 {name=l_MA4N_D sig_type=std_logic lab=ph1}
C {lab_pin.sym} -650 4040 0 1 {name=l_MA4N_G sig_type=std_logic lab=ph1b}
C {lab_pin.sym} -610 4070 0 0 {name=l_MA4N_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} -610 4040 0 0 {name=l_MA4N_B sig_type=std_logic lab=VSS}
T {buffer: ph1 drives the straight input switches
and the crossed PMOS chopper} -780 4085 0 0 0.13 0.13 {}
C {sky130_fd_pr/pfet_01v8.sym} -210 4040 0 0 {name=MA4P W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -190 4070 0 0 {name=l_MA4P_D sig_type=std_logic lab=ph1}
C {lab_pin.sym} -230 4040 0 1 {name=l_MA4P_G sig_type=std_logic lab=ph1b}
C {lab_pin.sym} -190 4010 0 0 {name=l_MA4P_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} -190 4040 0 0 {name=l_MA4P_B sig_type=std_logic lab=VDD}
T {buffer} -360 4085 0 0 0.13 0.13 {}
C {sky130_fd_pr/nfet_01v8.sym} 210 4040 0 0 {name=MB3N W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 230 4010 0 0 {name=l_MB3N_D sig_type=std_logic lab=ph2b}
C {lab_pin.sym} 190 4040 0 1 {name=l_MB3N_G sig_type=std_logic lab=n2}
C {lab_pin.sym} 230 4070 0 0 {name=l_MB3N_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 230 4040 0 0 {name=l_MB3N_B sig_type=std_logic lab=VSS}
T {buffer: ph2b drives the straight output-
chopper NMOS} 60 4085 0 0 0.13 0.13 {}
C {sky130_fd_pr/pfet_01v8.sym} 630 4040 0 0 {name=MB3P W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 650 4070 0 0 {name=l_MB3P_D sig_type=std_logic lab=ph2b}
C {lab_pin.sym} 610 4040 0 1 {name=l_MB3P_G sig_type=std_logic lab=n2}
C {lab_pin.sym} 650 4010 0 0 {name=l_MB3P_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 650 4040 0 0 {name=l_MB3P_B sig_type=std_logic lab=VDD}
T {buffer} 480 4085 0 0 0.13 0.13 {}
C {sky130_fd_pr/nfet_01v8.sym} 1050 4040 0 0 {name=MB4N W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1070 4010 0 0 {name=l_MB4N_D sig_type=std_logic lab=ph2}
C {lab_pin.sym} 1030 4040 0 1 {name=l_MB4N_G sig_type=std_logic lab=ph2b}
C {lab_pin.sym} 1070 4070 0 0 {name=l_MB4N_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1070 4040 0 0 {name=l_MB4N_B sig_type=std_logic lab=VSS}
T {buffer: ph2 drives the crossed input switches
and the straight PMOS chopper} 900 4085 0 0 0.13 0.13 {}
C {sky130_fd_pr/pfet_01v8.sym} 1470 4040 0 0 {name=MB4P W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1490 4070 0 0 {name=l_MB4P_D sig_type=std_logic lab=ph2}
C {lab_pin.sym} 1450 4040 0 1 {name=l_MB4P_G sig_type=std_logic lab=ph2b}
C {lab_pin.sym} 1490 4010 0 0 {name=l_MB4P_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1490 4040 0 0 {name=l_MB4P_B sig_type=std_logic lab=VDD}
T {buffer} 1320 4085 0 0 0.13 0.13 {}
C {sky130_fd_pr/nfet_01v8.sym} -1470 4300 0 0 {name=MA5N W=0.5 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1450 4270 0 0 {name=l_MA5N_D sig_type=std_logic lab=da}
C {lab_pin.sym} -1490 4300 0 1 {name=l_MA5N_G sig_type=std_logic lab=ph1}
C {lab_pin.sym} -1450 4330 0 0 {name=l_MA5N_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1450 4300 0 0 {name=l_MA5N_B sig_type=std_logic lab=VSS}
T {delay inverter, long channel: sets the gap of
about 1 ns} -1620 4345 0 0 0.13 0.13 {}
C {sky130_fd_pr/pfet_01v8.sym} -1050 4300 0 0 {name=MA5P W=1 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1030 4330 0 0 {name=l_MA5P_D sig_type=std_logic lab=da}
C {lab_pin.sym} -1070 4300 0 1 {name=l_MA5P_G sig_type=std_logic lab=ph1}
C {lab_pin.sym} -1030 4270 0 0 {name=l_MA5P_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} -1030 4300 0 0 {name=l_MA5P_B sig_type=std_logic lab=VDD}
T {delay inverter} -1200 4345 0 0 0.13 0.13 {}
C {sky130_fd_pr/nfet_01v8.sym} -630 4300 0 0 {name=MA6N W=0.5 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -610 4270 0 0 {name=l_MA6N_D sig_type=std_logic lab=d1}
C {lab_pin.sym} -650 4300 0 1 {name=l_MA6N_G sig_type=std_logic lab=da}
C {lab_pin.sym} -610 4330 0 0 {name=l_MA6N_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} -610 4300 0 0 {name=l_MA6N_B sig_type=std_logic lab=VSS}
T {delay inverter, d1 follows ph1} -780 4345 0 0 0.13 0.13 {}
C {sky130_fd_pr/pfet_01v8.sym} -210 4300 0 0 {name=MA6P W=1 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -190 4330 0 0 {name=l_MA6P_D sig_type=std_logic lab=d1}
C {lab_pin.sym} -230 4300 0 1 {name=l_MA6P_G sig_type=std_logic lab=da}
C {lab_pin.sym} -190 4270 0 0 {name=l_MA6P_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} -190 4300 0 0 {name=l_MA6P_B sig_type=std_logic lab=VDD}
T {delay inverter} -360 4345 0 0 0.13 0.13 {}
C {sky130_fd_pr/nfet_01v8.sym} 210 4300 0 0 {name=MB5N W=0.5 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 230 4270 0 0 {name=l_MB5N_D sig_type=std_logic lab=db}
C {lab_pin.sym} 190 4300 0 1 {name=l_MB5N_G sig_type=std_logic lab=ph2}
C {lab_pin.sym} 230 4330 0 0 {name=l_MB5N_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 230 4300 0 0 {name=l_MB5N_B sig_type=std_logic lab=VSS}
T {delay inverter} 60 4345 0 0 0.13 0.13 {}
C {sky130_fd_pr/pfet_01v8.sym} 630 4300 0 0 {name=MB5P W=1 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 650 4330 0 0 {name=l_MB5P_D sig_type=std_logic lab=db}
C {lab_pin.sym} 610 4300 0 1 {name=l_MB5P_G sig_type=std_logic lab=ph2}
C {lab_pin.sym} 650 4270 0 0 {name=l_MB5P_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 650 4300 0 0 {name=l_MB5P_B sig_type=std_logic lab=VDD}
T {delay inverter} 480 4345 0 0 0.13 0.13 {}
C {sky130_fd_pr/nfet_01v8.sym} 1050 4300 0 0 {name=MB6N W=0.5 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1070 4270 0 0 {name=l_MB6N_D sig_type=std_logic lab=d2}
C {lab_pin.sym} 1030 4300 0 1 {name=l_MB6N_G sig_type=std_logic lab=db}
C {lab_pin.sym} 1070 4330 0 0 {name=l_MB6N_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1070 4300 0 0 {name=l_MB6N_B sig_type=std_logic lab=VSS}
T {delay inverter, d2 follows ph2} 900 4345 0 0 0.13 0.13 {}
C {sky130_fd_pr/pfet_01v8.sym} 1470 4300 0 0 {name=MB6P W=1 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1490 4330 0 0 {name=l_MB6P_D sig_type=std_logic lab=d2}
C {lab_pin.sym} 1450 4300 0 1 {name=l_MB6P_G sig_type=std_logic lab=db}
C {lab_pin.sym} 1490 4270 0 0 {name=l_MB6P_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1490 4300 0 0 {name=l_MB6P_B sig_type=std_logic lab=VDD}
T {delay inverter} 1320 4345 0 0 0.13 0.13 {}
