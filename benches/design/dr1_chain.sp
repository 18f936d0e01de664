* Kuscap design run DR1 in the chain: the OTRA's port current noise at 1, 10 and 100 Hz,
* with the OTRA in its place in the chain instead of alone (benches/design/dr1_otra_noise.sp).
* Why this deck as well: the review asks for the figure at slow_cold too, and here the
* OTRA sees the chain's own Cs, R2 line, CD and REF (the buffer's output). The chain is
* benches/fixture.spice's, as every whole-chain bench has it: no operating-point guesses
* and no solver options. A 1 A AC current goes into the OTRA's port N, which is the net
* xdut.xcore.n of the flattened fixture (ngspice names a subcircuit's inner net by its
* instance path; an element of this deck on that name joins that net, and the gain
* check below fails if it did not). .noise at OUT with that current as its input refers
* every device to a current at N, and tools/noise_top.py --spot takes the rss of the
* OTRA's own devices (xdut.xcore.xotra.*) over the run's gain: the current the OTRA puts
* into its ports, as dr1_otra_noise.sp defines it. The corner header and the raw file's
* name are set by make dr1, which writes the deck it runs.
.include benches/fixture.spice
vdd vdd 0 {vdd}
vsrc src 0 dc {vdd/2}
iin 0 xdut.xcore.n dc 0 ac 1
.control
set num_threads=1
op
let m_o = v(xdut.o) - v(xdut.ref)
if abs(m_o) > 0.05
  echo "ERROR: dr1_chain: O is not at REF in the operating point"
  quit 1
end
let m_out = v(out) - v(vref)
if abs(m_out) > 0.1
  echo "ERROR: dr1_chain: OUT is not at mid-supply in the operating point"
  quit 1
end
* the test current reaches O through R2 (about 150 MOhm at 1 Hz): it is on N
ac lin 1 1 1
let m_zo = abs(v(xdut.o))
if m_zo < 50e6 | m_zo > 500e6
  echo "ERROR: dr1_chain: the test current does not reach O through R2 (not on N)"
  quit 1
end
noise v(out) iin dec 10 1 100 1
setplot noise1
let f = frequency
if length(f) < 21
  echo "ERROR: dr1_chain: too few noise points"
  quit 1
end
set filetype=ascii
write RAWFILE
.endc
.end
