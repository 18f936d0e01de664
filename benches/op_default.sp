* Kuscap bench op_default: the whole chain's operating point found by ngspice's default
* options with no guesses, against the state that a supply ramp reaches.
* The deck includes benches/fixture.spice and not benches/chain.spice: no .nodeset and
* none of the options of benches/guesses.spice. op solves the chain at the full supply
* (the DC values of vdd and ibias). Then, as in benches/startup.sp, VDD is ramped from
* 0 V to the full supply in 100 us, twice: with the 1 uA bias following the supply
* (follow, 100 ms) and with the bias held at 0 until 5 ms and then stepped up in 10 us
* (late, 105 ms). Only the transients get method=gear and reltol=1e-4 (set after op).
* Prints, in mV, the operating point's V(CX), V(XDUT.O), V(XDUT.VP) and V(XDUT.VN)
* minus each run's last value (d_cx_mv_follow, ..., d_vn_mv_late), and err_mv, the
* largest magnitude of the four from the run that ends furthest from the operating
* point, with that run's four differences (d_cx_mv, d_o_mv, d_vp_mv, d_vn_mv).
* A failed operating point fails the bench: ngspice's fallback to a transient operating
* point is caught by the post script (tools/op_check.sh), and an operating point away
* from the working state (OUT more than 0.1 V from mid-supply, or O more than 0.1 V from
* OUT) ends the run with an error once the figures are printed.
* VP and VN are ports of kuscap_core joined at the top level: the names hold on the
* extracted core and on the schematic alike.
.include benches/fixture.spice
* vdd starts flat at its full value for op; the ramp is put in its place (alter)
vdd vdd 0 dc {vdd} pwl(0 {vdd} 100u {vdd})
* the ECG source's mid-supply DC follows the supply like VREF
esrc src 0 vdd 0 0.5
.control
set num_threads=1
save vdd out cx xdut.o xdut.vp xdut.vn
op
let m_vdd0 = v(vdd)
let m_out0 = v(out)
let m_cx0 = v(cx)
let m_o0 = v(xdut.o)
let m_vp0 = v(xdut.vp)
let m_vn0 = v(xdut.vn)
echo "op_out_v = $&m_out0"
echo "op_cx_v = $&m_cx0"
echo "op_o_v = $&m_o0"
echo "op_vp_v = $&m_vp0"
echo "op_vn_v = $&m_vn0"
* the working state has OUT at mid-supply and O with it (source stepping can report
* success on a state that is not: the tool notes); judged after the figures are printed
set opbad = 0
if abs(m_out0 - m_vdd0/2) > 0.1
  set opbad = 1
end
if abs(m_o0 - m_out0) > 0.1
  set opbad = 1
end
set cx0 = "$&m_cx0"
set o0 = "$&m_o0"
set vp0 = "$&m_vp0"
set vn0 = "$&m_vn0"
set vnom = "$&m_vdd0"
let m_ibnom = @ibias[dc]
set ibnom = "$&m_ibnom"
* the transients' own integration options; the operating point above had the defaults
option method=gear reltol=1e-4
alter @vdd[pwl] = [ 0 0 100u $vnom ]
set w_err = -1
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
    echo "ERROR: op_default: $run: the transient ended at $&m_tend s, not at $tstop s"
    quit 1
  end
  let n = length(v(cx))
  let dcx = ($cx0 - v(cx)[n-1]) * 1000
  let dco = ($o0 - v(xdut.o)[n-1]) * 1000
  let dvp = ($vp0 - v(xdut.vp)[n-1]) * 1000
  let dvn = ($vn0 - v(xdut.vn)[n-1]) * 1000
  let e = abs(dcx)
  if abs(dco) > e
    let e = abs(dco)
  end
  if abs(dvp) > e
    let e = abs(dvp)
  end
  if abs(dvn) > e
    let e = abs(dvn)
  end
  echo "d_cx_mv_$run = $&dcx"
  echo "d_o_mv_$run = $&dco"
  echo "d_vp_mv_$run = $&dvp"
  echo "d_vn_mv_$run = $&dvn"
  echo "err_mv_$run = $&e"
  if e > $w_err
    set w_err = "$&e"
    set w_cx = "$&dcx"
    set w_o = "$&dco"
    set w_vp = "$&dvp"
    set w_vn = "$&dvn"
  end
end
if $w_err < 0
  echo "ERROR: op_default: the ramps gave no figures"
  quit 1
end
echo "d_cx_mv = $w_cx"
echo "d_o_mv = $w_o"
echo "d_vp_mv = $w_vp"
echo "d_vn_mv = $w_vn"
echo "err_mv = $w_err"
if $opbad = 1
  echo "ERROR: op_default: the operating point is not the working state (OUT off mid-supply or O off OUT)"
  quit 1
end
.endc
.end
