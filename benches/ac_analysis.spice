* Kuscap ac analysis, included by benches/ac.sp after its fixture; what it prints is
* described in benches/ac.sp. It also writes the response (OUT over the source,
* complex) to ac_out.txt in the run's folder, for the datasheet (tools/datasheet.py).
* The admittance at CX is the source's current over V(CX): nothing but Rs lies between
* the source and CX, so the current into the source's 10 kOhm and Rs is the current into
* CX, less what Rs's own body capacitance to VSS takes (0.87 pF at tt, seen against a
* 0 V ammeter between Rs and CX in a hand-made copy of the top level; its effect on the
* real part there was 0.02 pS at 1 Hz).
vdd vdd 0 {vdd}
vsrc src 0 dc {vdd/2} ac 1
.control
set num_threads=1
ac dec 50 0.5 1e7
set wr_vecnames
set wr_singlescale
option numdgt=8
wrdata ac_out.txt v(out)
let m_fc = -1
let m_l10 = 1000
let m_a2k = -1000
let m_stopgrid = -1000
meas ac m_fc when vdb(out)=-3.0103 fall=1
meas ac m_l10 find vdb(out) at=10
meas ac m_a2k find vdb(out) at=2000
meas ac m_stopgrid max vdb(out) from=2000 to=1e7
if m_fc < 0
  echo "ERROR: ac: no -3 dB crossing found"
  quit 1
end
if m_l10 > 999
  echo "ERROR: ac: no value at 10 Hz"
  quit 1
end
if m_a2k < -999
  echo "ERROR: ac: no value at 2 kHz"
  quit 1
end
if m_stopgrid < -999
  echo "ERROR: ac: no stop-band maximum from 2 kHz to 10 MHz"
  quit 1
end
let loss10 = -m_l10
let att2k = -m_a2k
echo "corner_hz = $&m_fc"
echo "loss_10hz_db = $&loss10"
echo "atten_2k_db = $&att2k"
* the max runs over the sweep's own points from 2 kHz up (the first is above 2 kHz):
* the interpolated 2 kHz value closes the band at its lower edge
if m_a2k > m_stopgrid
  let m_stopgrid = m_a2k
end
let stopdb = -m_stopgrid
echo "stop_db = $&stopdb"
* the emulated capacitance and its parallel loss at low frequency, for the ports' DC path:
* Y(CX) = -I(vsrc)/V(CX); ceq = Im Y / omega (nF), gp = Re Y (nS, signed: negative is a
* gain). 0.5 Hz is the sweep's first point; 1 Hz lies between two points (linear
* interpolation, 2.3 % apart in frequency)
let ycx = -i(vsrc) / v(cx)
let ceqv = imag(ycx) / (2 * pi * frequency) * 1e9
let gpv = real(ycx) * 1e9
let m_c05 = -1e30
let m_c1 = -1e30
let m_g1 = -1e30
meas ac m_c05 find ceqv at=0.5
meas ac m_c1 find ceqv at=1
meas ac m_g1 find gpv at=1
if m_c05 < -1e29
  echo "ERROR: ac: no Y(CX) at 0.5 Hz"
  quit 1
end
if m_c1 < -1e29
  echo "ERROR: ac: no Y(CX) at 1 Hz"
  quit 1
end
if m_g1 < -1e29
  echo "ERROR: ac: no Re Y(CX) at 1 Hz"
  quit 1
end
echo "ceq_0p5hz_nf = $&m_c05"
echo "ceq_1hz_nf = $&m_c1"
echo "gp_1hz_ns = $&m_g1"
.endc
.end
