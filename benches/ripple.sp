* Kuscap bench ripple: rejection of ripple on the chip's ground VSS.
* The chip's VSS is its own node, driven from the bench ground (node 0) by a 0 V
* source with a 1 V ac part; everything the bench owns stays on the bench ground:
* the ECG source and its 10 kOhm (body too), VREF, the bias current and the 5 pF
* sampling capacitor of the next stage. OUT is read against the bench ground.
* Two ac runs:
*   vdd held  VDD from the bench ground: only the chip's ground moves (so VDD - VSS
*             carries the ripple too);
*   vdd rides VDD on the chip's ground: the supply moves with VSS.
* Prints the rejection -20 log10 |V(OUT)/V(VSS)| (positive dB) at 50 Hz, 160 Hz and
* 1 kHz for each run (suffix _held, _rides), and vss_rej_db, vss_rej_160_db and
* vss_rej_1k_db, the smaller of the two runs at each frequency.
.include spice/kuscap.spice
* the chip's ground against the bench's: the ripple source
vvss vss 0 dc 0 ac 1
* the supply, from node vdref: the bench ground (vdd held) or, with the ac part of
* vdref set to that of vvss, the chip's ground (vdd rides)
vdref vdref 0 dc 0 ac 0
vdd vdd vdref {vdd}
* the bench's mid-supply reference and 1 uA bias, as in benches/chain.spice (VREF is
* set from the DC supply and held to the bench ground)
evref vref 0 vdd vdref 0.5
ibias vdd ibias dc 1u
vsrc src 0 dc {vdd/2}
xrsrc src in 0 rppd w=1e-6 l=38.4e-6 m=1 b=0
xdut vdd vss ibias vref in cx out kuscap
xcload out 0 cap_cmim w=57.7e-6 l=57.7e-6 m=1
* starting guess for the operating point, as in benches/chain.spice (VSS is at 0 V DC)
.nodeset v(cx)={vdd/2} v(out)={vdd/2} v(xdut.o)={vdd/2} v(xdut.xcore.p)={vdd/2}
+ v(xdut.xcore.n)={vdd/2} v(xdut.vp)={vdd/2} v(xdut.vn)={vdd/2}
+ v(xdut.xcore.xotra_x1)={vdd-0.8} v(xdut.xcore.xotra_d5)={vdd-0.94} v(xdut.xcore.xotra_csp)={vdd/2+0.68}
+ v(xdut.xcore.xotra_csn)={vdd/2+0.68}
+ v(xdut.xcore.xotra_d1p)={vdd/2-0.64} v(xdut.xcore.xotra_d1n)={vdd/2-0.64} v(xdut.xcore.xotra_csg)={vdd/2-0.6}
+ v(xdut.xbuf.n1)={vdd/2-0.76} v(xdut.xbuf.n2)={vdd/2-1.08} v(xdut.xbuf.tail)={vdd/2+0.88}
* noopiter: no plain Newton from the guesses; gmin stepping first, which finds the state
* where plain Newton failed at slow_cold with the larger port pairs (design note 30)
.options itl1=5000 gminfactor=2 noopiter
.control
set num_threads=1
op
if abs(v(out) - v(src)) > 0.1
  echo "ERROR: ripple: the operating point is not the working state (OUT)"
  quit 1
end
* ---- vdd held ----
ac dec 50 1 1e4
let m_h50 = 1000
let m_h160 = 1000
let m_h1k = 1000
meas ac m_h50 find vdb(out) at=50
meas ac m_h160 find vdb(out) at=160
meas ac m_h1k find vdb(out) at=1000
if m_h50 > 999
  echo "ERROR: ripple: no value at 50 Hz (vdd held)"
  quit 1
end
if m_h160 > 999
  echo "ERROR: ripple: no value at 160 Hz (vdd held)"
  quit 1
end
if m_h1k > 999
  echo "ERROR: ripple: no value at 1 kHz (vdd held)"
  quit 1
end
* ---- vdd rides ----
alter vdref ac = 1
ac dec 50 1 1e4
let m_r50 = 1000
let m_r160 = 1000
let m_r1k = 1000
meas ac m_r50 find vdb(out) at=50
meas ac m_r160 find vdb(out) at=160
meas ac m_r1k find vdb(out) at=1000
if m_r50 > 999
  echo "ERROR: ripple: no value at 50 Hz (vdd rides)"
  quit 1
end
if m_r160 > 999
  echo "ERROR: ripple: no value at 160 Hz (vdd rides)"
  quit 1
end
if m_r1k > 999
  echo "ERROR: ripple: no value at 1 kHz (vdd rides)"
  quit 1
end
let rh50 = -ac1.m_h50
let rh160 = -ac1.m_h160
let rh1k = -ac1.m_h1k
let rr50 = -m_r50
let rr160 = -m_r160
let rr1k = -m_r1k
let rej50 = rh50
if rr50 < rej50
  let rej50 = rr50
end
let rej160 = rh160
if rr160 < rej160
  let rej160 = rr160
end
let rej1k = rh1k
if rr1k < rej1k
  let rej1k = rr1k
end
echo "vss_rej_held_db = $&rh50"
echo "vss_rej_160_held_db = $&rh160"
echo "vss_rej_1k_held_db = $&rh1k"
echo "vss_rej_rides_db = $&rr50"
echo "vss_rej_160_rides_db = $&rr160"
echo "vss_rej_1k_rides_db = $&rr1k"
echo "vss_rej_db = $&rej50"
echo "vss_rej_160_db = $&rej160"
echo "vss_rej_1k_db = $&rej1k"
.endc
.end
