* Kuscap bench sampler: OUT driving the next stage's switched 5 pF sampler.
* The sampler SC (5 pF cap_cmim) is reset to the chip's VSS by an NMOS switch, then
* tracks OUT for 2 us through a transmission gate (sg13_hv NMOS and PMOS), once a
* millisecond (1 kS/s), the clocks' edges 5 ns, reset and track never overlapping
* (5 us apart). It is an extra switched 5 pF: the fixture's fixed 5 pF (xcload, the
* next stage's wiring and input) stays on OUT, as every other row sees it, so while
* the switch is closed OUT carries 10 pF.
* The source moves from mid-supply, where the operating point is solved, to a DC level
* in 0.5 ms at the start of each run: the top of the input range (mid-supply + 0.25 V)
* in the first run and the bottom (mid-supply - 0.25 V) in the second (at ss, 0 C the
* operating point solved at the top of the range was ngspice's transient fallback).
* Track windows start at 0.2, 1.2, ... 10.2 ms; the first seven of the eleven samples
* are skipped (the move and the filter's settling, about 1.3 ms at ss, 0 C), the last
* four judged. For each judged sample: the sampled value, V(SC) at
* the end of the track window (switch still closed, 10 ns before its clock falls),
* against OUT's settled value, the mean of V(OUT) over the 20 us before the window.
* Prints err_top_mv and err_bot_mv, the largest |sampled - settled| of each run,
* err_mv, the larger of the two, and out_top_v and out_bot_v (OUT settled, last sample).
.include benches/chain.spice
vdd vdd 0 {vdd}
* the source: mid-supply, plus the level reached in 0.5 ms (alter'd between the runs)
vsrc src srcm dc 0 pwl(0 0 0.5m 0.25)
esrcm srcm 0 vdd 0 0.5
* the sampler, the next stage's input: track gate (NMOS and PMOS, each 10u/0.5u, a few
* kOhm at the 2 V top of the range with VDD = 3 V) onto SC, reset switch to VSS
xswn out trk sc 0 sg13_hv_nmos w=10u l=0.5u ng=1 m=1
xswp out trkb sc vdd sg13_hv_pmos w=10u l=0.5u ng=1 m=1
xrst sc rst 0 0 sg13_hv_nmos w=10u l=0.5u ng=1 m=1
xsc sc 0 cap_cmim w=57.7e-6 l=57.7e-6 m=1
* clocks, 1 kS/s: track 2 us (5 ns edges) from 0.2 ms; reset from 10 us after the
* track window to 5 us before the next one
vtrk trk 0 pulse(0 {vdd} 0.2m 5n 5n 2u 1m)
vtrkb trkb 0 pulse({vdd} 0 0.2m 5n 5n 2u 1m)
vrst rst 0 pulse({vdd} 0 0.012m 5n 5n 0.983m 1m)
* the figure resolves 0.5 mV of 2 V
* the operating point first (with the guesses and options of benches/guesses.spice, which
* benches/chain.spice adds); the transient options after it, so the transient starts from
* that solution
.control
set num_threads=1
op
option reltol=1e-4 method=gear
save out sc src trk
* ---- top of the input range ----
tran 1u 10.3m 0 1u
let m_err = 0
let m_out = -1
let m_j = 7
while m_j < 11
  let m_t0 = 0.2e-3 + m_j * 1e-3
  let m_t1 = m_t0 + 2e-6 - 10e-9
  let m_tb = m_t0 - 20e-6
  let m_out = -1
  let m_samp = -1
  meas tran m_out avg v(out) from=$&m_tb to=$&m_t0
  meas tran m_samp find v(sc) at=$&m_t1
  if m_out < 0
    echo "ERROR: sampler: no settled OUT before sample $&m_j (top)"
    quit 1
  end
  if m_samp < 0
    echo "ERROR: sampler: no sampled value at sample $&m_j (top)"
    quit 1
  end
  let m_e = abs(m_samp - m_out) * 1000
  echo "sample top $&m_j: out $&m_out V, sampled $&m_samp V, error $&m_e mV"
  if m_e > m_err
    let m_err = m_e
  end
  let m_j = m_j + 1
end
set errtop = "$&m_err"
set outtop = "$&m_out"
* ---- bottom of the input range ----
alter @vsrc[pwl] = [ 0 0 0.5m -0.25 ]
tran 1u 10.3m 0 1u
let m_err = 0
let m_out = -1
let m_j = 7
while m_j < 11
  let m_t0 = 0.2e-3 + m_j * 1e-3
  let m_t1 = m_t0 + 2e-6 - 10e-9
  let m_tb = m_t0 - 20e-6
  let m_out = -1
  let m_samp = -1
  meas tran m_out avg v(out) from=$&m_tb to=$&m_t0
  meas tran m_samp find v(sc) at=$&m_t1
  if m_out < 0
    echo "ERROR: sampler: no settled OUT before sample $&m_j (bot)"
    quit 1
  end
  if m_samp < 0
    echo "ERROR: sampler: no sampled value at sample $&m_j (bot)"
    quit 1
  end
  let m_e = abs(m_samp - m_out) * 1000
  echo "sample bot $&m_j: out $&m_out V, sampled $&m_samp V, error $&m_e mV"
  if m_e > m_err
    let m_err = m_e
  end
  let m_j = m_j + 1
end
set errbot = "$&m_err"
set outbot = "$&m_out"
let m_top = $errtop
let m_bot = $errbot
let errmv = m_top
if m_bot > errmv
  let errmv = m_bot
end
echo "err_top_mv = $errtop"
echo "err_bot_mv = $errbot"
echo "out_top_v = $outtop"
echo "out_bot_v = $outbot"
echo "err_mv = $&errmv"
.endc
.end
