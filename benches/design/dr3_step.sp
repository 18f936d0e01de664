* Kuscap design run DR3 (step): a 10 mV step at the source, whole chain at tt,
* through the 10 kOhm source with a 1 us edge. A first-order chain settles with
* no overshoot at OUT; O dips by Cs*R2*dV/dt and recovers without ringing.
* Prints the overshoot of OUT and of O beyond their final values, in % of the
* 10 mV step, and how often O crosses its final value +-0.1 mV after the step
* (a ringing O crosses it again and again). The chain is benches/fixture.spice's
* (schematic core under the design header): no operating-point guesses.
* Run from the project root: make dr3
.include benches/design/tt.spice
.include benches/fixture.spice
vdd vdd 0 {vdd}
vsrc src 0 dc {vdd/2} pwl(0 {vdd/2} 1m {vdd/2} 1.001m {vdd/2+0.01})
.control
set num_threads=1
* the operating point with ngspice's defaults, as in the sign-off benches; then the
* transient's options of benches/step.sp (abstol 1e-15 for the nA port currents, gear).
* The transient solves its own operating point again with them: with reltol=1e-4 there
* (this deck's option before the fixture lost its guesses) that solve fails and ngspice
* falls back to a transient operating point
op
option abstol=1e-15 method=gear
tran 2u 12m 0 2u
let m_out0 = 0
let m_outf = 0
let m_of = 0
meas tran m_out0 avg v(out) from=0.5m to=1m
meas tran m_outf avg v(out) from=11m to=12m
meas tran m_of avg v(xdut.o) from=11m to=12m
let m_step = m_outf - m_out0
if abs(m_step - 0.01) > 0.002
  echo "ERROR: dr3: OUT did not step by 10 mV"
  quit 1
end
let m_outmax = 0
let m_omax = 0
meas tran m_outmax max v(out) from=1m to=12m
meas tran m_omax max v(xdut.o) from=1.5m to=12m
let ovo = (m_outmax - m_outf) / 0.01 * 100
let ovr = (m_omax - m_of) / 0.01 * 100
let oup = v(xdut.o) - m_of - 1e-4
let odn = v(xdut.o) - m_of + 1e-4
let ncross = 0
let k = 0
let t = time
let n = length(t)
let prevup = 0
let prevdn = 0
while k < n
  if t[k] > 1m
    if oup[k] > 0
      if prevup < 0
        let ncross = ncross + 1
      end
    end
    if odn[k] < 0
      if prevdn > 0
        let ncross = ncross + 1
      end
    end
  end
  let prevup = oup[k]
  let prevdn = odn[k]
  let k = k + 1
end
echo "dr3_out_overshoot_pct = $&ovo"
echo "dr3_o_overshoot_pct = $&ovr"
echo "dr3_o_band_crossings = $&ncross"
.endc
.end
