* Comparator bench load and clock
* The comparator fed as in the modulator: out2p/out2n at vcm2 from a source standing for ota2 in
* its loop (5 kOhm and its 1 pF per side) driven by node vd (volts), clk_cmp 0..VDD with 1 ns edges
* through 50 Ohm, 1.25 MHz, high for 400 ns from each rising edge (the sampling instant). Needs
* tper and t0.
esp sp vcm2 vd 0 0.5
esn sn vcm2 vd 0 -0.5
rsp sp out2p 5k
rsn sn out2n 5k
cop out2p 0 1p
con out2n 0 1p
vck ck 0 pulse(0 {vdd} {t0-0.5n} 1n 1n 399n {tper})
rck ck clk 50
xc out2p out2n clk cmp ibc vddc 0 comp
ccmp cmp 0 20f
