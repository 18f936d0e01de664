* Kuscap design run DR1 in the chain: the OTRA's port current noise at 1, 10 and 100 Hz,
* with the OTRA in its place in the chain instead of alone (benches/design/dr1_otra_noise.sp).
* Why this deck as well: at slow_cold the OTRA alone has no operating point that Newton,
* gmin or source stepping finds (P's DC is set through the pseudo-resistor at far below
* 1 pA; design note 28), while the chain's solves. The chain is benches/fixture.spice's
* with kuscap's blocks placed here one by one (as spice/kuscap.spice joins them), so that
* the OTRA's port N is a net of this deck: a 1 A AC current goes into N, .noise at OUT
* with that current as its input refers every device to a current at N, and
* tools/noise_top.py --spot takes the rss of the OTRA's own devices (xotra.*) over the
* run's gain: the current the OTRA puts into its ports, as dr1_otra_noise.sp defines it,
* with the chain's Cs, R2 line, CD and REF around it. The corner header and the raw
* file's name are set by make dr1, which writes the deck it runs.
.include spice/kuscap.spice
evref vref 0 vdd 0 0.5
ibias vdd ibias dc 1u
xrsrc src in 0 rppd w=1e-6 l=38.4e-6 m=1 b=0
xbias vdd 0 ibias ib_otra ib_buf kuscap_bias
xotra vdd 0 ib_otra p n o ref vp vp vn vn kuscap_otra
xnet cx o n p vref 0 kuscap_net
xbuf vdd 0 ib_buf cx ref ref kuscap_buf
xout ref out vref 0 kuscap_out
xrs in cx 0 kuscap_rs
xcload out 0 cap_cmim w=57.7e-6 l=57.7e-6 m=1
vdd vdd 0 {vdd}
vsrc src 0 dc {vdd/2}
iin 0 n dc 0 ac 1
* guesses as benches/design/chain_schematic.spice's, on this deck's net names
.nodeset v(cx)={vdd/2} v(out)={vdd/2} v(o)={vdd/2} v(p)={vdd/2} v(n)={vdd/2}
+ v(vp)={vdd/2-0.26} v(vn)={vdd/2-0.26} v(xotra.pm)={vdd/2-0.13}
+ v(xotra.x1)={vdd-0.8} v(xotra.d5)={vdd-0.94} v(xotra.csp)={vdd/2+0.68} v(xotra.csn)={vdd/2+0.68}
+ v(xotra.d1p)={vdd/2-0.64} v(xotra.d1n)={vdd/2-0.64} v(xotra.csg)={vdd/2-0.6}
+ v(xbuf.n1)={vdd/2-0.76} v(xbuf.n2)={vdd/2-1.08} v(xbuf.tail)={vdd/2+0.88}
* noopiter: no plain Newton from the guesses; gmin stepping first, which finds the state
* where plain Newton failed at slow_cold with the larger port pairs (design note 30)
.options itl1=5000 gminfactor=2 noopiter
.control
set num_threads=1
op
let m_o = v(o) - v(ref)
if abs(m_o) > 0.05
  echo "ERROR: dr1_chain: O is not at REF in the operating point"
  quit 1
end
noise v(out) iin dec 10 1 100 1
setplot noise1
let f = frequency
if length(f) < 21
  echo "ERROR: dr1_chain: too few noise points"
  quit 1
end
set filetype=ascii
write RAWFILE
.endc
.end
