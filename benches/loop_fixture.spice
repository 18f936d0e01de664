* Kuscap loop-bench fixture: the chain of benches/chain.spice, built from its leaves so
* that one net can be cut by a probe. The including deck places the probe (vi, ii) and
* names the two sides of its cut with these nodes:
*   O_DRV, O_LD      the OTRA's output and the net O that R1, R2 and CL see
*   OUT_DRV, OUT_LD  the buffer's output and the net OUT that INN, REF and the
*                    5 pF load see
* The deck shorts the side it does not cut with a 0 V source.
.include spice/kuscap.spice
evref vref 0 vdd 0 0.5
ibias vdd ibias dc 1u
xrsrc src in 0 rppd w=1e-6 l=38.4e-6 m=1 b=0
xbias vdd 0 ibias ib_otra ib_buf kuscap_bias
xotra vdd 0 ib_otra p n o_drv out_ld kuscap_otra
xnet cx o_ld n p vref 0 kuscap_net
xbuf vdd 0 ib_buf cx out_ld out_drv kuscap_buf
xrs in cx 0 kuscap_rs
xcload out_ld 0 cap_cmim w=57.7e-6 l=57.7e-6 m=1
* starting guess for the operating point, as in benches/chain.spice
.nodeset v(cx)={vdd/2} v(out_ld)={vdd/2} v(out_drv)={vdd/2} v(o_ld)={vdd/2} v(o_drv)={vdd/2}
+ v(p)={vdd/2} v(n)={vdd/2} v(xotra.vp)={vdd/2} v(xotra.vn)={vdd/2}
+ v(xotra.x1)={vdd-0.8} v(xotra.d5)={vdd-0.94} v(xotra.csp)={vdd/2+0.66}
+ v(xotra.csn)={vdd/2+0.66}
+ v(xotra.d1p)={vdd/2-0.84} v(xotra.d1n)={vdd/2-0.84} v(xotra.csg)={vdd/2-0.85}
+ v(xbuf.n1)={vdd/2-0.76} v(xbuf.n2)={vdd/2-1.08} v(xbuf.tail)={vdd/2+0.88}
* Newton needs more iterations and gentler gmin steps than the defaults for the
* pseudo-resistors' exponential law near zero bias (design note 5)
.options itl1=1000 gminfactor=2
