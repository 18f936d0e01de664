* Kuscap design-run fixture with the core as schematic (kuscap_otra and kuscap_net inside
* kuscap_core, net names as in the schematic), for the plain ngspice decks of benches/design/.
.include benches/fixture.spice
* starting guess for the operating point: the working state has every signal node
* near mid-supply, and the OTRA gain stage's gates sit a PMOS VSG below VDD;
* without these guesses Newton fails and ngspice's fallback leaves a wrong state (design note 5)
.nodeset v(cx)={vdd/2} v(out)={vdd/2} v(xdut.o)={vdd/2} v(xdut.xcore.p)={vdd/2}
+ v(xdut.xcore.n)={vdd/2} v(xdut.vp)={vdd/2} v(xdut.vn)={vdd/2}
+ v(xdut.xcore.xotra.x1)={vdd-0.8} v(xdut.xcore.xotra.d5)={vdd-0.94} v(xdut.xcore.xotra.csp)={vdd/2+0.68}
+ v(xdut.xcore.xotra.csn)={vdd/2+0.68}
+ v(xdut.xcore.xotra.d1p)={vdd/2-0.64} v(xdut.xcore.xotra.d1n)={vdd/2-0.64} v(xdut.xcore.xotra.csg)={vdd/2-0.6}
+ v(xdut.xbuf.n1)={vdd/2-0.76} v(xdut.xbuf.n2)={vdd/2-1.08} v(xdut.xbuf.tail)={vdd/2+0.88}
* Newton needs more iterations and gentler gmin steps than the defaults for the
* pseudo-resistors' exponential law near zero bias (design note 5)
* noopiter: no plain Newton from the guesses; gmin stepping first, which finds the state
* where plain Newton failed at slow_cold with the larger port pairs (design note 30)
.options itl1=5000 gminfactor=2 noopiter
