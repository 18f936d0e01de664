* Kuscap bench startup: VDD ramped from 0 V, the 1 uA bias arriving with it or late.
* The working state is the solved operating point at the full supply (op, with the
* DC values of vdd and ibias). Two runs then start from VDD = 0 (the ramp's first point,
* 0 to full supply in 100 us) and each must end in that same state:
*   follow: the bias current follows the supply ramp (0 to 1 uA in the same 100 us);
*   late:   the bias is held at 0 until 5 ms, then steps to 1 uA in 10 us (review
*           finding R12: a bias from another block that arrives after the supply).
* The fixture's ideal source (benches/fixture.spice, DC 1 uA) would drive its full
* current at VDD = 0; each run puts its own waveform on it (alter), the op keeps DC.
* settle_ms is the time from t = 0 after which OUT stays within 5 mV of the operating
* point's OUT (not of the run's own last value), and state_err_mv and idd_err_pct compare
* the final OUT, O and supply current with the operating point. A run that never
* settles prints its run length as settle_ms: 100 ms (follow) and 105 ms (late, the
* same 100 ms after its bias starts), each twice the 50 ms limit so that a settled OUT
* is seen to stay.
* port_err_mv is the largest of |V(VP) - V(P)| and |V(VN) - V(N)| at the operating point
* and at the end of the ramp: the ports' outputs' offset from their inputs, which the
* input's swing then adds to or takes from the gain stage's headroom.
* Each run's figures are printed with its name (settle_ms_follow, ..., port_err_mv_late);
* settle_ms, state_err_mv, idd_err_pct and port_err_mv are the worse of the two runs.
.include benches/chain.spice
* vdd starts flat at its full value, so that op solves the working state; the ramp
* from 0 V in 100 us is put in its place (alter) before the transients.
vdd vdd 0 dc {vdd} pwl(0 {vdd} 100u {vdd})
* the ECG source's mid-supply DC follows the supply like VREF
esrc src 0 vdd 0 0.5
* the operating point first (with the guesses and options of benches/guesses.spice, which
* benches/chain.spice adds); the transient options after it, so the transients start from
* that solution
.control
set num_threads=1
op
option reltol=1e-4 method=gear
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
* the bias current's full value, the fixture's DC
let m_ibnom = @ibias[dc]
set ibnom = "$&m_ibnom"
alter @vdd[pwl] = [ 0 0 100u $vnom ]
* the worse of the runs, carried across the runs' plots as strings
set w_settle = -1
set w_state = -1
set w_idd = -1
set w_port = -1
foreach k 1 2
  if $k = 1
    set run = follow
    set tstop = 0.1
    alter @ibias[pwl] = [ 0 0 100u $ibnom ]
  else
    set run = late
    set tstop = 0.105
    alter @ibias[pwl] = [ 0 0 5m 0 5.01m $ibnom ]
  end
  tran 10u $tstop
  * a transient that stopped early (or left no plot of its own) gives no figures
  let m_tend = time[length(time)-1]
  if m_tend < $tstop * 0.999
    echo "ERROR: startup: $run: the transient ended at $&m_tend s, not at $tstop s"
    quit 1
  end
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
  let m_ts = $tstop
  if m_efin < 5e-3
    let m_ts = -1
    meas tran m_ts when err=5e-3 fall=last
    if m_ts < 0
      echo "ERROR: startup: $run: OUT ends settled but no last crossing of 5 mV was found"
      quit 1
    end
  end
  let settle = m_ts * 1000
  let stateerr = max(m_efin, m_ofin) * 1000
  let idderr = abs(m_ifin/$i0 - 1) * 100
  let porterr = m_pe * 1000
  let porterrvp = m_pep * 1000
  let porterrvn = m_pen * 1000
  echo "settle_ms_$run = $&settle"
  echo "state_err_mv_$run = $&stateerr"
  echo "idd_err_pct_$run = $&idderr"
  echo "port_err_ramp_vp_mv_$run = $&porterrvp"
  echo "port_err_ramp_vn_mv_$run = $&porterrvn"
  echo "port_err_mv_$run = $&porterr"
  if settle > $w_settle
    set w_settle = "$&settle"
  end
  if stateerr > $w_state
    set w_state = "$&stateerr"
  end
  if idderr > $w_idd
    set w_idd = "$&idderr"
  end
  if porterr > $w_port
    set w_port = "$&porterr"
  end
end
if $w_settle < 0
  echo "ERROR: startup: a run gave no figures"
  quit 1
end
let porterrop = $pe0 * 1000
echo "settle_ms = $w_settle"
echo "state_err_mv = $w_state"
echo "idd_err_pct = $w_idd"
echo "port_err_op_mv = $&porterrop"
echo "port_err_mv = $w_port"
.endc
.end
