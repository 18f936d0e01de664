* Kuscap bench thd: 0.5 Vpp at 50 Hz through the whole chain, settled.
* The source starts at its mid-supply DC with zero phase, so the run starts settled
* from the operating point; the first 20 ms (20 time constants of the filter) are discarded and the spectrum
* is taken over the next two whole periods (40 ms, rectangular window, 25 Hz bins).
* Prints thd_db: harmonics 2 to 9 of v(out) against its fundamental.
.include benches/chain.spice
vdd vdd 0 {vdd}
vsrc src 0 dc {vdd/2} sin({vdd/2} 0.25 50 0 0 0)
* port currents are nA: resolve them (design review DR9)
.options abstol=1e-15 reltol=1e-4 method=gear
.control
set num_threads=1
tran 20u 60m 20m 20u
linearize v(out)
set specwindow=none
fft v(out)
let m_h1 = mag(v(out)[2])
if m_h1 < 0.05
  echo "ERROR: thd: fundamental missing at OUT"
  quit 1
end
let m_hs = 0
let k = 2
while k < 10
  let m_hs = m_hs + mag(v(out)[2*k])^2
  let k = k + 1
end
let thd = 20*log10(sqrt(m_hs)/m_h1)
echo "thd_db = $&thd"
.endc
.end
