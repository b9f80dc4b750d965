* cascaderatio modulator
* It holds no device of its own. The sequencer is logic and runs beside it in the whole-circuit
* benches through d_cosim (benches/inc/seq.spice).

.subckt modulator Xp Xn Yp Yn range ibias clk_cmp fb fb_n chop rst_int cmp VDD VSS
xbias  VDD VSS ibias ib1 ib2 ibc vcm1 vcm2 rst_int bias
xin    Xp Xn Yp Yn VGp VGn A B range VDD VSS innet
xfb    A B VGp VGn fb fb_n VDD VSS fbsw
xota1  VGp VGn out1p out1n chop vcm1 ib1 VDD VSS ota1
xc1    VGp VGn out1p out1n rst_int VDD VSS cint1
xrc2   out1p out1n VG2p VG2n out2p out2n rst_int VDD VSS rcint2
xota2  VG2p VG2n out2p out2n vcm2 ib2 VDD VSS ota2
xcmp   out2p out2n clk_cmp cmp ibc VDD VSS comp
.ends modulator
