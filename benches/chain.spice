* Kuscap bench fixture, included by every whole-chain deck.
* What the chain sees in use: the bench supplies VDD (set by each deck, at {vdd}),
* VREF at mid-supply and the 1 uA bias; the ECG source drives IN through a real
* 10 kOhm source impedance (kit rppd), and OUT is loaded by the 5 pF sampling
* capacitor of the next stage (kit cap_cmim). Each deck adds its own VDD source and
* its own signal source vsrc from node src to ground.
.include spice/kuscap.spice
* mid-supply reference from the bench: follows VDD, also during a supply ramp
evref vref 0 vdd 0 0.5
* bench bias current into IBIAS, taken from VDD so that it counts in the supply current
ibias vdd ibias dc 1u
* 10 kOhm source impedance: rppd 1u x 38.4u (70 Ohm heads + 260 Ohm/sq)
xrsrc src in 0 rppd w=1e-6 l=38.4e-6 m=1 b=0
xdut vdd 0 ibias vref in cx out kuscap
* 5 pF sampling capacitor of the next stage
xcload out 0 cap_cmim w=57.7e-6 l=57.7e-6 m=1
* starting guess for the operating point: the working state has every signal node
* near mid-supply, and the OTRA gain stage's gates sit a PMOS VSG below VDD;
* without these guesses Newton fails and ngspice's fallback leaves a wrong state (design note 5)
.nodeset v(cx)={vdd/2} v(out)={vdd/2} v(xdut.o)={vdd/2} v(xdut.xcore.p)={vdd/2}
+ v(xdut.xcore.n)={vdd/2} v(xdut.xcore.vp)={vdd/2} v(xdut.xcore.vn)={vdd/2}
+ v(xdut.xcore.xotra.x1)={vdd-0.8} v(xdut.xcore.xotra.d5)={vdd-0.94} v(xdut.xcore.xotra.csp)={vdd/2+0.66}
+ v(xdut.xcore.xotra.csn)={vdd/2+0.66}
+ v(xdut.xcore.xotra.d1p)={vdd/2-0.84} v(xdut.xcore.xotra.d1n)={vdd/2-0.84} v(xdut.xcore.xotra.csg)={vdd/2-0.6}
+ v(xdut.xbuf.n1)={vdd/2-0.76} v(xdut.xbuf.n2)={vdd/2-1.08} v(xdut.xbuf.tail)={vdd/2+0.88}
* Newton needs more iterations and gentler gmin steps than the defaults for the
* pseudo-resistors' exponential law near zero bias (design note 5)
.options itl1=1000 gminfactor=2
