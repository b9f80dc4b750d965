* The ota1 benches' circuit: ota1 in its integrator (inc/ota1_integrator.spice: cint1, the input
* network at gain one, fbsw with fb static, the sensor pins at X = Y = 225 mV, rcint2 into
* stand-ins for ota2, the bench-only DC servo), with chop held static and AC probes at ota1's
* inputs. The deck sets v1set (the servo's target for v1 = out1p - out1n, volts) and chs (0 or 1,
* the static chop state) before including this file.
* Probes, all zero at DC; the decks set their AC magnitudes by alter:
*   vzp, vzn  series voltage injection between the summing nodes (vgp, vgn: the network side) and
*             ota1's input pins (gp, gn: the amplifier side), antisymmetric;
*   izp, izn  antisymmetric current injection at vgp, vgn (Middlebrook's double injection).
.include ota1_integrator.spice
vfbs fbv 0 0
vfbns fbnv 0 {vdd}
vchs chv 0 {chs*vdd}
vzp gp vgp dc 0 ac 0
vzn vgn gn dc 0 ac 0
izp 0 vgp dc 0 ac 0
izn vgn 0 dc 0 ac 0
xo1 gp gn out1p out1n chv vcm1 ib1 vddo1 0 ota1

* Start near the linear state: gmin stepping from a cold start can end with the pair collapsed
.nodeset v(out1p)={0.55*vdd} v(out1n)={0.55*vdd} v(vgp)=0.6 v(vgn)=0.6
