v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {ota2: folded-cascode OTA, second integrator} -1600 -400 0 0 0.6 0.6 {}
C {ipin.sym} -1600 -280 0 0 {name=p1 lab=VG2p}
C {ipin.sym} -1600 -240 0 0 {name=p2 lab=VG2n}
C {opin.sym} -1600 -200 0 0 {name=p3 lab=out2p}
C {opin.sym} -1600 -160 0 0 {name=p4 lab=out2n}
C {ipin.sym} -1600 -120 0 0 {name=p5 lab=vcm2}
C {iopin.sym} -1600 -80 0 0 {name=p6 lab=ib2}
C {iopin.sym} -1600 -40 0 0 {name=p7 lab=VDD}
C {iopin.sym} -1600 0 0 0 {name=p8 lab=VSS}
T {Bias} -1100 -200 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -630 -100 0 0 {name=MPD W=16 L=2 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -610 -70 0 0 {name=l_MPD_D sig_type=std_logic lab=ib2}
C {lab_pin.sym} -650 -100 0 1 {name=l_MPD_G sig_type=std_logic lab=ib2}
C {lab_pin.sym} -610 -130 0 0 {name=l_MPD_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} -610 -100 0 0 {name=l_MPD_B sig_type=std_logic lab=VDD}
T {the PMOS diode: 10 uA, Vov about 0.2 V; L = 2
um like every PMOS copy of it, for matching} -780 -55 0 0 0.13 0.13 {}
C {sky130_fd_pr/pfet_01v8.sym} -210 -100 0 0 {name=MPB1 W=16 L=2 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -190 -70 0 0 {name=l_MPB1_D sig_type=std_logic lab=nb}
C {lab_pin.sym} -230 -100 0 1 {name=l_MPB1_G sig_type=std_logic lab=ib2}
C {lab_pin.sym} -190 -130 0 0 {name=l_MPB1_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} -190 -100 0 0 {name=l_MPB1_B sig_type=std_logic lab=VDD}
T {1:1 copy, 10 uA into the NMOS diode} -360 -55 0 0 0.13 0.13 {}
C {sky130_fd_pr/pfet_01v8.sym} 210 -100 0 0 {name=MPB2 W=8 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 230 -70 0 0 {name=l_MPB2_D sig_type=std_logic lab=vcn}
C {lab_pin.sym} 190 -100 0 1 {name=l_MPB2_G sig_type=std_logic lab=ib2}
C {lab_pin.sym} 230 -130 0 0 {name=l_MPB2_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 230 -100 0 0 {name=l_MPB2_B sig_type=std_logic lab=VDD}
T {half copy, 5 uA into the NMOS cascode bias
diode} 60 -55 0 0 0.13 0.13 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 630 -100 0 0 {name=MPCB W=1 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 650 -70 0 0 {name=l_MPCB_D sig_type=std_logic lab=vcp}
C {lab_pin.sym} 610 -100 0 1 {name=l_MPCB_G sig_type=std_logic lab=vcp}
C {lab_pin.sym} 650 -130 0 0 {name=l_MPCB_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 650 -100 0 0 {name=l_MPCB_B sig_type=std_logic lab=VDD}
T {cascode gate bias, lvt like the cascodes: 8x
their density leaves about 0.25 V across the
top sources} 480 -55 0 0 0.13 0.13 {}
C {sky130_fd_pr/nfet_01v8.sym} -420 160 0 0 {name=MND W=20 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -400 130 0 0 {name=l_MND_D sig_type=std_logic lab=nb}
C {lab_pin.sym} -440 160 0 1 {name=l_MND_G sig_type=std_logic lab=nb}
C {lab_pin.sym} -400 190 0 0 {name=l_MND_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} -400 160 0 0 {name=l_MND_B sig_type=std_logic lab=VSS}
T {NMOS diode, 0.5 uA/um: weak inversion, Vdsat
under 0.1 V for the tails at ss_cold} -570 205 0 0 0.13 0.13 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=MNCB W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 130 0 0 {name=l_MNCB_D sig_type=std_logic lab=vcn}
C {lab_pin.sym} -20 160 0 1 {name=l_MNCB_G sig_type=std_logic lab=vcn}
C {lab_pin.sym} 20 190 0 0 {name=l_MNCB_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 160 0 0 {name=l_MNCB_B sig_type=std_logic lab=VSS}
T {cascode gate bias: high density, Vgs above the
cascode's by about 0.25 V of sink Vds} -150 205 0 0 0.13 0.13 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 160 0 0 {name=MNB2 W=10 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 130 0 0 {name=l_MNB2_D sig_type=std_logic lab=vcp}
C {lab_pin.sym} 400 160 0 1 {name=l_MNB2_G sig_type=std_logic lab=nb}
C {lab_pin.sym} 440 190 0 0 {name=l_MNB2_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 160 0 0 {name=l_MNB2_B sig_type=std_logic lab=VSS}
T {half copy, 5 uA out of the PMOS cascode bias
diode} 270 205 0 0 0.13 0.13 {}
T {PMOS top sources and cascodes} -1100 480 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -840 580 0 0 {name=MPTP W=32 L=2 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -820 610 0 0 {name=l_MPTP_D sig_type=std_logic lab=fp}
C {lab_pin.sym} -860 580 0 1 {name=l_MPTP_G sig_type=std_logic lab=ib2}
C {lab_pin.sym} -820 550 0 0 {name=l_MPTP_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} -820 580 0 0 {name=l_MPTP_B sig_type=std_logic lab=VDD}
T {fixed top source, 20 uA (2x the diode); L = 2
um like the diode it copies, 64 um2 so that
its mismatch adds little to the input offset} -990 625 0 0 0.13 0.13 {}
C {sky130_fd_pr/pfet_01v8.sym} -420 580 0 0 {name=MPCP W=16 L=2 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -400 610 0 0 {name=l_MPCP_D sig_type=std_logic lab=fp}
C {lab_pin.sym} -440 580 0 1 {name=l_MPCP_G sig_type=std_logic lab=pcm}
C {lab_pin.sym} -400 550 0 0 {name=l_MPCP_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} -400 580 0 0 {name=l_MPCP_B sig_type=std_logic lab=VDD}
T {CMFB share of the top source, 10 uA at
balance; 32 um2 for matching} -570 625 0 0 0.13 0.13 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 580 0 1 {name=MPCN W=16 L=2 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 610 0 1 {name=l_MPCN_D sig_type=std_logic lab=fn}
C {lab_pin.sym} 440 580 0 0 {name=l_MPCN_G sig_type=std_logic lab=pcm}
C {lab_pin.sym} 400 550 0 1 {name=l_MPCN_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 580 0 1 {name=l_MPCN_B sig_type=std_logic lab=VDD}
T {CMFB share, the other side} 270 625 0 0 0.13 0.13 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 580 0 1 {name=MPTN W=32 L=2 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 610 0 1 {name=l_MPTN_D sig_type=std_logic lab=fn}
C {lab_pin.sym} 860 580 0 0 {name=l_MPTN_G sig_type=std_logic lab=ib2}
C {lab_pin.sym} 820 550 0 1 {name=l_MPTN_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 580 0 1 {name=l_MPTN_B sig_type=std_logic lab=VDD}
T {fixed top source, the other side} 690 625 0 0 0.13 0.13 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -420 840 0 0 {name=MCP W=4 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -400 870 0 0 {name=l_MCP_D sig_type=std_logic lab=out2p}
C {lab_pin.sym} -440 840 0 1 {name=l_MCP_G sig_type=std_logic lab=vcp}
C {lab_pin.sym} -400 810 0 0 {name=l_MCP_S sig_type=std_logic lab=fp}
C {lab_pin.sym} -400 840 0 0 {name=l_MCP_B sig_type=std_logic lab=VDD}
T {PMOS cascode, lvt (Vt 0.65 V at ss, -40 C,
against 1.1 V for pfet_01v8) so that vcp stays
off the rail} -570 885 0 0 0.13 0.13 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 840 0 1 {name=MCN W=4 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 400 870 0 1 {name=l_MCN_D sig_type=std_logic lab=out2n}
C {lab_pin.sym} 440 840 0 0 {name=l_MCN_G sig_type=std_logic lab=vcp}
C {lab_pin.sym} 400 810 0 1 {name=l_MCN_S sig_type=std_logic lab=fn}
C {lab_pin.sym} 400 840 0 1 {name=l_MCN_B sig_type=std_logic lab=VDD}
T {PMOS cascode, the other side} 270 885 0 0 0.13 0.13 {}
T {Input pair and tail} -1100 1160 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -420 1260 0 0 {name=M1 W=20 L=0.5 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -400 1230 0 0 {name=l_M1_D sig_type=std_logic lab=fn}
C {lab_pin.sym} -440 1260 0 1 {name=l_M1_G sig_type=std_logic lab=VG2p}
C {lab_pin.sym} -400 1290 0 0 {name=l_M1_S sig_type=std_logic lab=tail}
C {lab_pin.sym} -400 1260 0 0 {name=l_M1_B sig_type=std_logic lab=VSS}
T {lvt pair near weak inversion: low Vgs keeps
the tail out of triode at 0.89 V; kept small,
because its gate capacitance against the 67
kOhm of R2 and Rz2 makes a pole near the loop
crossover} -570 1305 0 0 0.13 0.13 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1260 0 0 {name=MT W=80 L=1 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1230 0 0 {name=l_MT_D sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 1260 0 1 {name=l_MT_G sig_type=std_logic lab=nb}
C {lab_pin.sym} 20 1290 0 0 {name=l_MT_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1260 0 0 {name=l_MT_B sig_type=std_logic lab=VSS}
T {tail, 40 uA: the same density as MND, Vds
about 0.2 V at ss_cold} -150 1305 0 0 0.13 0.13 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 1260 0 1 {name=M2 W=20 L=0.5 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 400 1230 0 1 {name=l_M2_D sig_type=std_logic lab=fp}
C {lab_pin.sym} 440 1260 0 0 {name=l_M2_G sig_type=std_logic lab=VG2n}
C {lab_pin.sym} 400 1290 0 1 {name=l_M2_S sig_type=std_logic lab=tail}
C {lab_pin.sym} 400 1260 0 1 {name=l_M2_B sig_type=std_logic lab=VSS}
T {the other half of the pair} 270 1305 0 0 0.13 0.13 {}
T {NMOS cascodes and sinks} -1100 1580 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} -420 1680 0 0 {name=MNCP W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -400 1650 0 0 {name=l_MNCP_D sig_type=std_logic lab=out2p}
C {lab_pin.sym} -440 1680 0 1 {name=l_MNCP_G sig_type=std_logic lab=vcn}
C {lab_pin.sym} -400 1710 0 0 {name=l_MNCP_S sig_type=std_logic lab=sp}
C {lab_pin.sym} -400 1680 0 0 {name=l_MNCP_B sig_type=std_logic lab=VSS}
T {NMOS cascode, 10 uA} -570 1725 0 0 0.13 0.13 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1680 0 1 {name=MNCN W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 1650 0 1 {name=l_MNCN_D sig_type=std_logic lab=out2n}
C {lab_pin.sym} 440 1680 0 0 {name=l_MNCN_G sig_type=std_logic lab=vcn}
C {lab_pin.sym} 400 1710 0 1 {name=l_MNCN_S sig_type=std_logic lab=sn}
C {lab_pin.sym} 400 1680 0 1 {name=l_MNCN_B sig_type=std_logic lab=VSS}
T {NMOS cascode, the other side} 270 1725 0 0 0.13 0.13 {}
C {sky130_fd_pr/nfet_01v8.sym} -420 1940 0 0 {name=MNSP W=20 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -400 1910 0 0 {name=l_MNSP_D sig_type=std_logic lab=sp}
C {lab_pin.sym} -440 1940 0 1 {name=l_MNSP_G sig_type=std_logic lab=nb}
C {lab_pin.sym} -400 1970 0 0 {name=l_MNSP_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} -400 1940 0 0 {name=l_MNSP_B sig_type=std_logic lab=VSS}
T {bottom sink, 10 uA, density of MND} -570 1985 0 0 0.13 0.13 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1940 0 1 {name=MNSN W=20 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 1910 0 1 {name=l_MNSN_D sig_type=std_logic lab=sn}
C {lab_pin.sym} 440 1940 0 0 {name=l_MNSN_G sig_type=std_logic lab=nb}
C {lab_pin.sym} 400 1970 0 1 {name=l_MNSN_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 400 1940 0 1 {name=l_MNSN_B sig_type=std_logic lab=VSS}
T {bottom sink, the other side} 270 1985 0 0 0.13 0.13 {}
T {Common-mode feedback} -1100 2260 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -840 2360 0 0 {name=RCMP L=501.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -840 2330 0 0 {name=l_RCMP_P sig_type=std_logic lab=out2p}
C {lab_pin.sym} -840 2390 0 0 {name=l_RCMP_M sig_type=std_logic lab=cms}
C {lab_pin.sym} -860 2360 0 1 {name=l_RCMP_B sig_type=std_logic lab=VSS}
T {500 kOhm CM sense (0.35 um: 995 Ohm/um); loads
the output less than Rz2 + R2} -990 2405 0 0 0.13 0.13 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -420 2360 0 0 {name=CCMP W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} -420 2330 0 0 {name=l_CCMP_c0 sig_type=std_logic lab=out2p}
C {lab_pin.sym} -420 2390 0 0 {name=l_CCMP_c1 sig_type=std_logic lab=cms}
T {0.1 pF across the sense resistor: removes the
sense pole (250 kOhm x gate load)} -570 2405 0 0 0.13 0.13 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 2360 0 1 {name=CCMN W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 420 2330 0 0 {name=l_CCMN_c0 sig_type=std_logic lab=out2n}
C {lab_pin.sym} 420 2390 0 0 {name=l_CCMN_c1 sig_type=std_logic lab=cms}
T {the other lead capacitor} 270 2405 0 0 0.13 0.13 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 840 2360 0 1 {name=RCMN L=501.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 840 2330 0 0 {name=l_RCMN_P sig_type=std_logic lab=out2n}
C {lab_pin.sym} 840 2390 0 0 {name=l_RCMN_M sig_type=std_logic lab=cms}
C {lab_pin.sym} 860 2360 0 0 {name=l_RCMN_B sig_type=std_logic lab=VSS}
T {the other sense resistor} 690 2405 0 0 0.13 0.13 {}
C {sky130_fd_pr/pfet_01v8.sym} -210 2620 0 0 {name=MPCD W=16 L=2 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -190 2650 0 0 {name=l_MPCD_D sig_type=std_logic lab=pcmd}
C {lab_pin.sym} -230 2620 0 1 {name=l_MPCD_G sig_type=std_logic lab=pcmd}
C {lab_pin.sym} -190 2590 0 0 {name=l_MPCD_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} -190 2620 0 0 {name=l_MPCD_B sig_type=std_logic lab=VDD}
T {diode load matching MPCM, keeps the pair's
drains alike} -360 2665 0 0 0.13 0.13 {}
C {sky130_fd_pr/pfet_01v8.sym} 210 2620 0 0 {name=MPCM W=16 L=2 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 230 2650 0 0 {name=l_MPCM_D sig_type=std_logic lab=pcm}
C {lab_pin.sym} 190 2620 0 1 {name=l_MPCM_G sig_type=std_logic lab=pcm}
C {lab_pin.sym} 230 2590 0 0 {name=l_MPCM_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 230 2620 0 0 {name=l_MPCM_B sig_type=std_logic lab=VDD}
T {CMFB diode, mirrored 1:1 into MPCP and MPCN} 60 2665 0 0 0.13 0.13 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -420 2880 0 0 {name=MC1 W=20 L=0.5 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -400 2850 0 0 {name=l_MC1_D sig_type=std_logic lab=pcmd}
C {lab_pin.sym} -440 2880 0 1 {name=l_MC1_G sig_type=std_logic lab=cms}
C {lab_pin.sym} -400 2910 0 0 {name=l_MC1_S sig_type=std_logic lab=ctail}
C {lab_pin.sym} -400 2880 0 0 {name=l_MC1_B sig_type=std_logic lab=VSS}
T {CM sense side of the CMFB pair, lvt for the
0.81 V common mode at ss_cold} -570 2925 0 0 0.13 0.13 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2880 0 0 {name=MCT W=40 L=1 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2850 0 0 {name=l_MCT_D sig_type=std_logic lab=ctail}
C {lab_pin.sym} -20 2880 0 1 {name=l_MCT_G sig_type=std_logic lab=nb}
C {lab_pin.sym} 20 2910 0 0 {name=l_MCT_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 2880 0 0 {name=l_MCT_B sig_type=std_logic lab=VSS}
T {CMFB tail, 20 uA} -150 2925 0 0 0.13 0.13 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 2880 0 1 {name=MC2 W=20 L=0.5 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 400 2850 0 1 {name=l_MC2_D sig_type=std_logic lab=pcm}
C {lab_pin.sym} 440 2880 0 0 {name=l_MC2_G sig_type=std_logic lab=vcm2}
C {lab_pin.sym} 400 2910 0 1 {name=l_MC2_S sig_type=std_logic lab=ctail}
C {lab_pin.sym} 400 2880 0 1 {name=l_MC2_B sig_type=std_logic lab=VSS}
T {reference side: its current feeds the top
sources (CM up, less current)} 270 2925 0 0 0.13 0.13 {}
T {Compensation} -1100 3200 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -630 3300 0 0 {name=CGP W=22 L=22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} -630 3270 0 0 {name=l_CGP_c0 sig_type=std_logic lab=out2p}
C {lab_pin.sym} -630 3330 0 0 {name=l_CGP_c1 sig_type=std_logic lab=VSS}
T {1 pF to ground: sets the common-mode loop's
crossover} -780 3345 0 0 0.13 0.13 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -210 3300 0 0 {name=CDF1 W=22.5 L=22.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} -210 3270 0 0 {name=l_CDF1_c0 sig_type=std_logic lab=out2p}
C {lab_pin.sym} -210 3330 0 0 {name=l_CDF1_c1 sig_type=std_logic lab=out2n}
T {half of 2.1 pF between the outputs (22.5 x
22.5 um, 1.05 pF): 4 pF per side for the
differential loop} -360 3345 0 0 0.13 0.13 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 210 3300 0 0 {name=CDF2 W=22.5 L=22.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 210 3270 0 0 {name=l_CDF2_c0 sig_type=std_logic lab=out2p}
C {lab_pin.sym} 210 3330 0 0 {name=l_CDF2_c1 sig_type=std_logic lab=out2n}
T {second half} 60 3345 0 0 0.13 0.13 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 630 3300 0 1 {name=CGN W=22 L=22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 630 3270 0 0 {name=l_CGN_c0 sig_type=std_logic lab=out2n}
C {lab_pin.sym} 630 3330 0 0 {name=l_CGN_c1 sig_type=std_logic lab=VSS}
T {the other side} 480 3345 0 0 0.13 0.13 {}
