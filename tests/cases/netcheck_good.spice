* netcheck_good: drawable sizes, the kit symbol's junction expressions
.subckt good a b g VDD VSS
XM1 a g b VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM2 a g b VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
XR1 a b VSS sky130_fd_pr__res_high_po_1p41 L=217 mult=1 m=1
XR2 a b VSS sky130_fd_pr__res_high_po W=0.69 L=41.4 mult=1 m=1
XC1 a b sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
.ends
