* Kuscap loop-bench fixture: the chain of benches/chain.spice, built from its blocks so
* that one net can be cut by a probe (the core's split ports, spice/kuscap.spice). The including deck places the probe (vi, ii) and
* names the two sides of its cut with these nodes:
*   O_DRV, O_LD      the OTRA's output and the net O that R1, R2 and CL see
*   OUT_DRV, OUT_LD  the buffer's output and the net REF that INN, the OTRA's REF
*                    and the output pole (RO into CO, node PO, the driver's input) see
*   VP_DRV, VP_LD    the P port amplifier's output and the net VP that CFP, P's
*                    pseudo-resistor and the gain stage see
*   VN_DRV, VN_LD    the same for the N port amplifier
*   DOUT_DRV, OUT    the output driver's output and the net OUT that its INN and the
*                    5 pF load see (the driver's input is the output pole's node PO)
* The deck shorts each net it does not cut with a 0 V source.
.include spice/kuscap.spice
evref vref 0 vdd 0 0.5
ibias vdd ibias dc 1u
xrsrc src in 0 rppd w=1e-6 l=38.4e-6 m=1 b=0
xbias vdd 0 ibias ib_otra ib_buf ib_drv kuscap_bias
xcore vdd 0 ib_otra vref cx o_ld out_ld o_drv vp_drv vp_ld vn_drv vn_ld kuscap_core
xbuf vdd 0 ib_buf cx out_ld out_drv kuscap_buf
xout out_ld po vref 0 kuscap_out
xdrv vdd 0 ib_drv po out dout_drv kuscap_drv
xrs in cx 0 kuscap_rs
xcload out 0 cap_cmim w=57.7e-6 l=57.7e-6 m=1
* starting guess for the operating point, as in benches/chain.spice: one guess a net,
* on the load side of each cut only (guesses on both sides of the 0 V probes made the
* operating point fall back to gmin stepping, design note 21)
.nodeset v(cx)={vdd/2} v(out)={vdd/2} v(out_ld)={vdd/2} v(o_ld)={vdd/2}
+ v(vp_ld)={vdd/2} v(vn_ld)={vdd/2} v(xcore.p)={vdd/2} v(xcore.n)={vdd/2}
+ v(xbuf.n1)={vdd/2-0.76} v(xbuf.n2)={vdd/2-1.08} v(xbuf.tail)={vdd/2+0.88}
* Newton needs more iterations and gentler gmin steps than the defaults for the
* pseudo-resistors' exponential law near zero bias (design note 5)
* noopiter: no plain Newton from the guesses; gmin stepping first, which finds the state
* where plain Newton failed at slow_cold with the larger port pairs (design note 30)
.options itl1=5000 gminfactor=2 noopiter
