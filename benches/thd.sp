* Kuscap bench thd: 0.5 Vpp at 50 Hz through the whole chain, settled.
* The source starts at its mid-supply DC with zero phase, so the run starts settled
* from the operating point; the first 20 ms (20 time constants of the filter) are discarded and the spectrum
* is taken over the next two whole periods: v(out) resampled every 20 us (2000
* points, exactly 40 ms), and each harmonic of 50 Hz found by its own Fourier sum
* over those points (exact for a periodic signal; no zero padding, no window).
* Prints thd_db: harmonics 2 to 9 of v(out) against its fundamental.
.include benches/chain.spice
vdd vdd 0 {vdd}
vsrc src 0 dc {vdd/2} sin({vdd/2} 0.25 50 0 0 0)
* the operating point first (with the guesses and options of benches/guesses.spice, which
* benches/chain.spice adds); then, for the transient, which starts from that solution, abstol 1e-15: port currents are nA, resolve
* them (design review DR9)
.control
set num_threads=1
op
option abstol=1e-15 method=gear
tran 20u 60m 20m 20u
linearize v(out)
let m_np = length(time) - 1
if m_np < 1999
  echo "ERROR: thd: too few points in the record"
  quit 1
end
let m_t = time[0,m_np-1] - time[0]
let m_v = v(out)[0,m_np-1]
let m_w = 2*pi*50
let m_c1 = mean(m_v * cos(m_w*m_t))
let m_s1 = mean(m_v * sin(m_w*m_t))
let m_h1 = 2*sqrt(m_c1^2 + m_s1^2)
if m_h1 < 0.05
  echo "ERROR: thd: fundamental missing at OUT"
  quit 1
end
let m_hs = 0
let m_k = 2
while m_k < 10
  let m_ck = mean(m_v * cos(m_k*m_w*m_t))
  let m_sk = mean(m_v * sin(m_k*m_w*m_t))
  let m_hs = m_hs + 4*(m_ck^2 + m_sk^2)
  let m_k = m_k + 1
end
let thd = 20*log10(sqrt(m_hs)/m_h1)
echo "thd_db = $&thd"
.endc
.end
