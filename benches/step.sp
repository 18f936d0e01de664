* Kuscap bench step: a 0.5 V step down, then up, across the 0.5 Vpp input range
* (from mid-supply + 0.25 V to mid-supply - 0.25 V and back, 10 us edges), fed
* through the 10 kOhm source, OUT loaded with the 5 pF; run twice:
*   op    from the solved operating point (steps at 5 ms and 20 ms, run to 35 ms);
*   ramp  from the state a supply ramp leaves (VDD from 0 V in 100 us, as the startup
*         bench ramps; steps at 20 ms and 35 ms, run to 50 ms). The ports'
*         pseudo-resistor restores VP's DC only over seconds, so the two states differ.
* The source sits at the top of the range (mid-supply + 0.25 V) before the first step in
* both runs, during the ramp too.
* Prints, for each start and for both together (the min or the max of the two):
*   tail_mv    the smallest V(CSG), the gain stage's tail node: op over the whole run,
*              ramp from 15 ms (settled, 5 ms before its first step) to the end;
*   glitch_mv  the largest |V(OUT) - V(IDEAL)| over the same window, IDEAL being a
*              first-order filter at the chain's own -3 dB corner (found by an ac run
*              of this deck) driven by the same source: a behavioural reference
*              beside the chain (RREF, CREF), not in it.
* Also ramp_out_err_mv: |V(OUT) - source| just before the ramp run's first step (how
* far the ramp left OUT from its settled level; the startup bench judges this).
* the fixture without the guesses of benches/chain.spice: with them the operating point
* at ss, 0 C was ngspice's transient fallback; without them it solves at every corner
* (design note 34)
.include benches/fixture.spice
* vdd starts flat at its full value, so that op solves the working state; the ramp
* run puts the ramp from 0 V in its place (alter), as benches/startup.sp does
vdd vdd 0 dc {vdd} pwl(0 {vdd} 100u {vdd})
* the source: mid-supply that follows VDD (as VREF does), plus the step waveform
esrcm srcm 0 vdd 0 0.5
vstep src srcm dc 0.25 ac 1 pwl(0 0.25 5m 0.25 5.01m -0.25 20m -0.25 20.01m 0.25)
* the ideal reference: R = 1 MOhm, C set to the chain's corner after the ac run
rref src ideal 1meg
cref ideal 0 1n
* the operating point with ngspice's defaults (as a user's deck finds it); then, for the
* transients, which start from that solution, abstol 1e-15 (as thd and offset: the ports'
* DC path carries fA to pA, design review DR9)
.control
set num_threads=1
save vdd out ideal src xdut.xcore.xotra_csg
op
option abstol=1e-15 method=gear
let m_out0 = v(out)
let m_src0 = v(src)
let m_vnom = v(vdd)
set vnom = "$&m_vnom"
if abs(m_out0 - m_src0) > 0.1
  echo "ERROR: step: the operating point is not the working state (OUT)"
  quit 1
end
* the chain's own corner, as benches/ac.sp finds it
ac dec 50 1 1e4
let m_fc = -1
meas ac m_fc when vdb(out)=-3.0103 fall=1
if m_fc < 0
  echo "ERROR: step: no -3 dB crossing found"
  quit 1
end
let m_cref = 1/(2*pi*m_fc*1e6)
alter cref = $&m_cref
echo "step_corner_hz = $&m_fc"
* ---- run 1: from the operating point ----
tran 10u 35m
let m_t1 = 1000
let m_g1 = -1
let gerr = abs(v(out) - v(ideal))
meas tran m_t1 min xdut.xcore.xotra_csg from=0 to=35m
meas tran m_g1 max gerr from=0 to=35m
if m_t1 > 999
  echo "ERROR: step: no tail minimum in the run from the operating point"
  quit 1
end
if m_g1 < 0
  echo "ERROR: step: no output error in the run from the operating point"
  quit 1
end
set t1 = "$&m_t1"
set g1 = "$&m_g1"
* ---- run 2: from the state after a supply ramp ----
alter @vdd[pwl] = [ 0 0 100u $vnom ]
alter @vstep[pwl] = [ 0 0.25 20m 0.25 20.01m -0.25 35m -0.25 35.01m 0.25 ]
tran 10u 50m
let m_t2 = 1000
let m_g2 = -1
let m_e2 = -1
let gerr = abs(v(out) - v(ideal))
let serr = abs(v(out) - v(src))
meas tran m_t2 min xdut.xcore.xotra_csg from=15m to=50m
meas tran m_g2 max gerr from=15m to=50m
meas tran m_e2 find serr at=19.9m
if m_t2 > 999
  echo "ERROR: step: no tail minimum in the run after the ramp"
  quit 1
end
if m_g2 < 0
  echo "ERROR: step: no output error in the run after the ramp"
  quit 1
end
if m_e2 < 0
  echo "ERROR: step: no output level before the ramp run's first step"
  quit 1
end
let tailop = $t1 * 1000
let tailramp = m_t2 * 1000
let glop = $g1 * 1000
let glramp = m_g2 * 1000
let tail = tailop
if tailramp < tail
  let tail = tailramp
end
let glitch = glop
if glramp > glitch
  let glitch = glramp
end
let rampouterr = m_e2 * 1000
echo "tail_op_mv = $&tailop"
echo "tail_ramp_mv = $&tailramp"
echo "tail_mv = $&tail"
echo "glitch_op_mv = $&glop"
echo "glitch_ramp_mv = $&glramp"
echo "glitch_mv = $&glitch"
echo "ramp_out_err_mv = $&rampouterr"
.endc
.end
