* Kuscap bench startup: VDD ramped from 0 V with the bench 1 uA bias.
* The working state is the solved operating point at the full supply (op, with the
* DC value of vdd). The run then starts from VDD = 0 (the ramp's first point) and must
* end in that same state: settle_ms is the time after which OUT stays within 5 mV of
* the operating point's OUT (not of the run's own last value), and state_err_mv and
* idd_err_pct compare the final OUT, O and supply current with the operating point.
* A run that never settles prints the run length (100 ms) as settle_ms.
* port_err_mv is the largest of |V(VP) - V(P)| and |V(VN) - V(N)| at the operating point
* and at the end of the ramp: the ports' outputs' offset from their inputs, which the
* input's swing then adds to or takes from the gain stage's headroom.
.include benches/chain.spice
* vdd starts flat at its full value, so that op solves the working state; the ramp
* from 0 V in 100 us is put in its place (alter) before the transient.
vdd vdd 0 dc {vdd} pwl(0 {vdd} 100u {vdd})
* the ECG source's mid-supply DC follows the supply like VREF
esrc src 0 vdd 0 0.5
.options reltol=1e-4 method=gear
.control
set num_threads=1
op
let m_vdd0 = v(vdd)
let m_out0 = v(out)
let m_o0 = v(xdut.o)
let m_i0 = i(vdd)
let m_pe0 = abs(v(xdut.vp) - v(xdut.xcore.p))
let m_pe0n = abs(v(xdut.vn) - v(xdut.xcore.n))
if m_pe0n > m_pe0
  let m_pe0 = m_pe0n
end
set pe0 = "$&m_pe0"
* the operating point must be the working state (OUT at mid-supply, O with it),
* else the bench would compare the ramp with a wrong state: a failed operating
* point becomes a transient one in ngspice and can land anywhere
if abs(m_out0 - $&m_vdd0/2) > 0.1
  echo "ERROR: startup: the operating point is not the working state (OUT)"
  quit 1
end
if abs(m_o0 - m_out0) > 0.1
  echo "ERROR: startup: the operating point is not the working state (O)"
  quit 1
end
set out0 = "$&m_out0"
set o0 = "$&m_o0"
set i0 = "$&m_i0"
let m_vnom = v(vdd)
set vnom = "$&m_vnom"
alter @vdd[pwl] = [ 0 0 100u $vnom ]
tran 10u 100m
let err = abs(v(out) - $out0)
let n = length(err)
let m_efin = err[n-1]
let m_ofin = abs(v(xdut.o)[n-1] - $o0)
let m_ifin = mean(i(vdd)[n-51,n-1])
let m_pep = abs(v(xdut.vp)[n-1] - v(xdut.xcore.p)[n-1])
let m_pen = abs(v(xdut.vn)[n-1] - v(xdut.xcore.n)[n-1])
let m_pe = $pe0
if m_pep > m_pe
  let m_pe = m_pep
end
if m_pen > m_pe
  let m_pe = m_pen
end
let m_ts = 0.1
if m_efin < 5e-3
  let m_ts = 0
  meas tran m_ts when err=5e-3 fall=last
end
let settle = m_ts * 1000
let stateerr = max(m_efin, m_ofin) * 1000
let idderr = abs(m_ifin/$i0 - 1) * 100
echo "settle_ms = $&settle"
echo "state_err_mv = $&stateerr"
echo "idd_err_pct = $&idderr"
let porterr = m_pe * 1000
let porterrop = $pe0 * 1000
let porterrvp = m_pep * 1000
let porterrvn = m_pen * 1000
echo "port_err_op_mv = $&porterrop"
echo "port_err_ramp_vp_mv = $&porterrvp"
echo "port_err_ramp_vn_mv = $&porterrvn"
echo "port_err_mv = $&porterr"
.endc
.end
