* Kuscap bench guesses: the operating-point guesses and options for the whole chain
* with its core (extracted, or its flat schematic reference), included by
* benches/chain.spice and by decks that build their own fixture around kuscap
* (benches/psrr.sp, tools/model_bench.py).
* starting guess for the operating point (the core's inner nets as Magic names them,
* xotra_x1 for xotra's x1; the schematic reference is written flat with the same names
* by layout/flat_ref.py, so the guesses hold on both views): the working state has every signal node
* near mid-supply, and the OTRA gain stage's gates sit a PMOS VSG below VDD;
* without these guesses Newton fails and ngspice's fallback leaves a wrong state (design
* note 5); with the ports' bias-set DC path and reset (notes 34 and 37) the chain solves
* without them at the three corners (op_default), but not in every mismatch sample: a run
* with every fixture stripped of them lost the operating point in 9 of the 30 offset
* samples at tt (note 37)
.nodeset v(cx)={vdd/2} v(out)={vdd/2} v(xdut.o)={vdd/2} v(xdut.xcore.p)={vdd/2}
+ v(xdut.xcore.n)={vdd/2} v(xdut.vp)={vdd/2} v(xdut.vn)={vdd/2}
+ v(xdut.xcore.xotra_x1)={vdd-0.8} v(xdut.xcore.xotra_d5)={vdd-0.94} v(xdut.xcore.xotra_csp)={vdd/2+0.68}
+ v(xdut.xcore.xotra_csn)={vdd/2+0.68}
+ v(xdut.xcore.xotra_d1p)={vdd/2-0.64} v(xdut.xcore.xotra_d1n)={vdd/2-0.64} v(xdut.xcore.xotra_csg)={vdd/2-0.6}
+ v(xdut.xbuf.n1)={vdd/2-0.76} v(xdut.xbuf.n2)={vdd/2-1.08} v(xdut.xbuf.tail)={vdd/2+0.88}
* Newton needs more iterations and gentler gmin steps than the defaults for the
* pseudo-resistors' exponential law near zero bias (design note 5)
* noopiter: no plain Newton from the guesses; gmin stepping first, which finds the state
* where plain Newton failed at slow_cold with the larger port pairs (design note 30)
.options itl1=5000 gminfactor=2 noopiter
