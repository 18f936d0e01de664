* Kuscap bench supply: idle current from VDD at the end of a settled transient
* (the bench's 1 uA bias is drawn from VDD too and is counted).
.include benches/chain.spice
vdd vdd 0 {vdd}
vsrc src 0 dc {vdd/2}
* the operating point first (with the guesses and options of benches/guesses.spice, which
* benches/chain.spice adds); the transient options after it, so the transient starts from
* that solution
.control
set num_threads=1
op
option reltol=1e-4 method=gear
tran 20u 20m
let m_idd = 1
meas tran m_idd avg i(vdd) from=15m to=20m
if m_idd > 0
  echo "ERROR: supply: no supply current found"
  quit 1
end
let iddua = -m_idd * 1e6
echo "idd_ua = $&iddua"
.endc
.end
