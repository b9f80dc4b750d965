* fingers_garbled: a MOSFET line with a word that is no parameter
.subckt bad a g s VDD
X0 a g s VDD sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps 4.29 w=4 l=0.5
.ends
