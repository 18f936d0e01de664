* Kuscap bench ceq: the capacitance emulated at CX, whole chain in a 50 Hz transient.
* Ceq = Im(I1 / V1) / (2 pi 50), with I1 the 50 Hz component of the current into IN
* (all of which flows through Rs into CX) and V1 that of V(CX) - V(VREF), both taken
* over two whole periods after 20 ms.
.include benches/chain.spice
vdd vdd 0 {vdd}
vsrc src 0 dc {vdd/2} sin({vdd/2} 0.25 50 0 0 0)
.options reltol=1e-4 method=gear
.control
set num_threads=1
tran 20u 60m 20m 20u
let iin = -i(vsrc)
let vcx = v(cx) - v(vref)
linearize iin vcx
set specwindow=none
fft iin vcx
let m_v1 = mag(vcx[2])
if m_v1 < 1e-3
  echo "ERROR: ceq: no 50 Hz component at CX"
  quit 1
end
let y1 = iin[2] / vcx[2]
let ceqnf = imag(y1) / (2*pi*50) * 1e9
echo "ceq_nf = $&ceqnf"
.endc
.end
