* Kuscap bench ceq: the capacitance emulated at CX, whole chain in a 50 Hz transient.
* Ceq = Im(I1 / V1) / (2 pi 50), with I1 the 50 Hz component of the current into IN
* (all of which flows through Rs into CX) and V1 that of V(CX) - V(VREF), both taken
* over two whole periods after 20 ms (resampled every 20 us, 2000 points, each
* 50 Hz component found by its own Fourier sum: exact for a periodic signal).
.include benches/chain.spice
vdd vdd 0 {vdd}
vsrc src 0 dc {vdd/2} sin({vdd/2} 0.25 50 0 0 0)
.options method=gear
.control
set num_threads=1
tran 20u 60m 20m 20u
let iin = -i(vsrc)
let vcx = v(cx) - v(vref)
linearize iin vcx
let m_np = length(time) - 1
if m_np < 1999
  echo "ERROR: ceq: too few points in the record"
  quit 1
end
let m_t = time[0,m_np-1] - time[0]
let m_w = 2*pi*50
let m_ic = mean(iin[0,m_np-1] * cos(m_w*m_t))
let m_is = mean(iin[0,m_np-1] * sin(m_w*m_t))
let m_vc = mean(vcx[0,m_np-1] * cos(m_w*m_t))
let m_vs = mean(vcx[0,m_np-1] * sin(m_w*m_t))
let m_v2 = m_vc^2 + m_vs^2
if m_v2 < 1e-6
  echo "ERROR: ceq: no 50 Hz component at CX"
  quit 1
end
* phasors I = ic - j is, V = vc - j vs; Im(I/V) = (ic vs - is vc) / |V|^2
let ceqnf = (m_ic*m_vs - m_is*m_vc) / m_v2 / m_w * 1e9
echo "ceq_nf = $&ceqnf"
.endc
.end
