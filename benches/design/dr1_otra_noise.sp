* Kuscap design run DR1: the OTRA alone, input-referred port current noise at
* 1, 10 and 100 Hz, at tt (make dr1 also runs a copy under the slow_cold header).
* P sits on Cs (20 pF of kit cap_cmim to the reference), N on R2 from O, as in the chain. R2 here is a noiseless 150 MOhm resistor, so
* that the figure is the OTRA's own noise (R2's 4kT/R2 = 10 fA/rtHz is counted in
* the chain's noise bench, not here). The input is a current into N; the
* OTRA makes V(O) = -R2 * I, so inoise is the current noise every OTRA device
* puts into the ports, referred to one port. Goal (DR1): 4.5 fA/rtHz or less.
* No operating-point guesses and no solver options: the ports' bias-set DC path (the
* pseudo-resistors MQN, MQP with their REF-referenced gate generator) holds P and N, and
* ngspice's defaults find the operating point at tt and slow_cold.
* Run from the project root: make dr1
.include benches/design/tt.spice
vdd vdd 0 {vdd}
* REF: the buffer's output in the chain; a quiet mid-supply here
vref ref 0 {vdd/2}
* the bias sink of kuscap_bias pulls 1 uA out of IB
iib ib 0 1u
xotra vdd 0 ib p n o ref vp vp vn vn kuscap_otra
xcs1 p ref cap_cmim w=57.7e-6 l=57.7e-6 m=1
xcs2 p ref cap_cmim w=57.7e-6 l=57.7e-6 m=1
xcs3 p ref cap_cmim w=57.7e-6 l=57.7e-6 m=1
xcs4 p ref cap_cmim w=57.7e-6 l=57.7e-6 m=1
rr2 o n 150e6 noisy=0
iin 0 n dc 0 ac 1
.control
set num_threads=1
op
let m_o = v(o) - v(ref)
if abs(m_o) > 0.05
  echo "ERROR: dr1: O is not at REF in the operating point"
  quit 1
end
noise v(o) iin dec 10 1 100 1
setplot noise1
let ifa = inoise_spectrum * 1e15
* dec 10 from 1 Hz: points 0, 10 and 20 are 1, 10 and 100 Hz
let f = frequency
if length(f) < 21
  echo "ERROR: dr1: too few noise points"
  quit 1
end
if abs(f[20] - 100) > 0.01
  echo "ERROR: dr1: point 20 is not 100 Hz"
  quit 1
end
let m_i1 = ifa[0]
let m_i10 = ifa[10]
let m_i100 = ifa[20]
echo "dr1_port_noise_1hz_fa = $&m_i1"
echo "dr1_port_noise_10hz_fa = $&m_i10"
echo "dr1_port_noise_100hz_fa = $&m_i100"
set filetype=ascii
write build/design/dr1_noise.raw
.endc
.end
