* Kuscap bench psrr: supply rejection, ripple on VDD with VREF held still.
* The fixture of benches/fixture.spice, except that VREF is a fixed source at
* mid-supply (in the other benches it follows VDD) and the input source is held at
* the same level; the bias current is the bench's 1 uA from VDD (an ideal source,
* which passes no ripple). An .ac of OUT over an ac 1 on VDD, from 1 Hz to 10 MHz.
* Prints psrr_50hz_db, psrr_1khz_db, psrr_100khz_db (OUT over VDD, dB: negative is
* rejection) and psrr_worst_db, the largest from 1 Hz to 10 MHz, with its frequency
* psrr_worst_hz. For the datasheet; no row holds it. Writes psrr_out.txt (complex).
.include spice/kuscap.spice
vvref vref 0 dc {vdd/2}
ibias vdd ibias dc 1u
xrsrc src in 0 rppd w=1e-6 l=38.4e-6 m=1 b=0
xdut vdd 0 ibias vref in cx out kuscap
xcload out 0 cap_cmim w=57.7e-6 l=57.7e-6 m=1
vdd vdd 0 dc {vdd} ac 1
vsrc src 0 dc {vdd/2}
.include benches/guesses.spice
.control
set num_threads=1
ac dec 20 1 1e7
set wr_vecnames
set wr_singlescale
option numdgt=8
wrdata psrr_out.txt v(out)
let m_p50 = 1000
let m_p1k = 1000
let m_p100k = 1000
meas ac m_p50 find vdb(out) at=50
meas ac m_p1k find vdb(out) at=1000
meas ac m_p100k find vdb(out) at=1e5
* the largest over the whole sweep, and where
let m_db = vdb(out)
let m_f = real(frequency)
let m_pw = m_db[0]
let m_pwf = m_f[0]
let m_k = 1
while m_k < length(m_db)
  if m_db[m_k] > m_pw
    let m_pw = m_db[m_k]
    let m_pwf = m_f[m_k]
  end
  let m_k = m_k + 1
end
if m_p50 > 999 | m_p1k > 999 | m_p100k > 999 | length(m_db) < 100
  echo "ERROR: psrr: a measure found nothing"
  quit 1
end
echo "psrr_50hz_db = $&m_p50"
echo "psrr_1khz_db = $&m_p1k"
echo "psrr_100khz_db = $&m_p100k"
echo "psrr_worst_db = $&m_pw"
echo "psrr_worst_hz = $&m_pwf"
.endc
.end
