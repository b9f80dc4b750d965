* fingers_pair: two devices of four fingers each, alternating drain and source, plus one lone device
.subckt pair a b g1 g2 s VDD
X0 a g1 s VDD sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X1 s g1 a VDD sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.29 as=0.29 ps=2.29 w=4 l=0.5
X2 a g1 s VDD sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.29 as=0.29 ps=2.29 w=4 l=0.5
X3 s g1 a VDD sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X4 b g2 s VDD sky130_fd_pr__pfet_01v8_lvt ad=1 pd=5 as=2 ps=6 w=4 l=0.5
X5 s g2 b VDD sky130_fd_pr__pfet_01v8_lvt ad=3 pd=7 as=4 ps=8 w=4 l=0.5
X6 b g2 s VDD sky130_fd_pr__pfet_01v8_lvt ad=1 pd=5 as=2 ps=6 w=2 l=0.5
X7 b g2 s VDD sky130_fd_pr__pfet_01v8_lvt ad=1 pd=5 as=2 ps=6 w=4 l=1
X8 a b VSS VSS sky130_fd_pr__res_high_po_1p41 l=11.3
C0 a VSS 1.5e-15
.ends
