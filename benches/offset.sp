* Kuscap bench offset: output minus input at DC, from a settled transient.
* Run once per mismatch sample; prints the signed out_mv.
.include benches/chain.spice
vdd vdd 0 {vdd}
vsrc src 0 dc {vdd/2}
* the operating point first (with the guesses and options of benches/guesses.spice, which
* benches/chain.spice adds); the transient options after it, so the transient starts from
* that solution
.control
set num_threads=1
op
option abstol=1e-15 method=gear
tran 20u 20m
let m_off = -1000
let m_d = v(out) - v(src)
meas tran m_off avg m_d from=15m to=20m
if m_off < -999
  echo "ERROR: offset: no settled output"
  quit 1
end
let outmv = m_off * 1000
echo "out_mv = $&outmv"
.endc
.end
