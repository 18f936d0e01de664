* Kuscap design run DR3 (admittance): Re Y(CX) of the emulated capacitor from
* 1 Hz to 10 MHz, whole chain at tt. A 1 A AC current goes into CX; what leaves
* through Rs and the 10 kOhm source is measured in vsrc and taken off, so
* Y = (1 - I(Rs path)) / V(CX) is the admittance of everything else on CX: the
* multiplier (R1, O, the OTRA, the network) and the buffer's input.
* A negative Re Y is a negative resistance, the loop's warning (DR3 goal: >= 0).
* The chain is benches/fixture.spice's (schematic core under the design header): no
* operating-point guesses and no solver options.
* Run from the project root: make dr3
.include benches/design/tt.spice
.include benches/fixture.spice
vdd vdd 0 {vdd}
vsrc src 0 dc {vdd/2} ac 0
iy 0 cx dc 0 ac 1
.control
set num_threads=1
op
let m_out = v(out) - v(vref)
if abs(m_out) > 0.1
  echo "ERROR: dr3: OUT is not at mid-supply in the operating point"
  quit 1
end
ac dec 20 1 1e7
let y = (1 - i(vsrc)) / v(cx)
let rey = real(y)
let m_min = vecmin(rey)
let f = frequency
let k = 0
let fmin = 0
while k < length(f)
  if rey[k] = m_min
    let fmin = f[k]
  end
  let k = k + 1
end
let ceq1 = imag(y[0]) / (2*pi*f[0]) * 1e9
let reymin = m_min * 1e9
echo "dr3_rey_min_ns = $&reymin"
echo "dr3_rey_min_at_hz = $&fmin"
echo "dr3_ceq_1hz_nf = $&ceq1"
.endc
.end
