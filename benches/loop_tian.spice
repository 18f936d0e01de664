* Kuscap loop analysis, included by the loop benches (otra_loop, buffer_loop)
* after they place the probe: vi (0 V, in series in the cut, driver side to load
* side), ii (into the load side) and the load-side node aliased as CUT by a 0 V
* source.
* Tian's two-injection method (a voltage probe vi in series, then a current
* probe ii into the load side), valid for any impedances on both sides of the cut.
* Prints pm_deg (phase margin at the last unity crossing) and gm_db (gain margin
* at the first -180 degree crossing above it, 100 if there is none up to 100 MHz).
* Nyquist check first: each time the phase crosses -180 deg (mod 360) while
* |T| > 1 counts +1 going down and -1 going up; a net count other than 0 means
* the loop encircles -1 and the chain is unstable whatever the margin at the
* crossover reads (a phase that falls by 360 deg above 0 dB wraps to a healthy
* looking margin). Such a loop prints pm_deg = 0 and gm_db = 0.
.control
set num_threads=1
alter vi ac = 1
alter ii ac = 0
ac dec 40 1 1e8
let m_vx1 = v(cut)
let m_ix1 = i(vi)
alter vi ac = 0
alter ii ac = 1
ac dec 40 1 1e8
let m_vx2 = v(cut)
let m_ix2 = i(vi)
let tr = -1/(1-1/(2*(ac1.m_ix1*m_vx2 - ac1.m_vx1*m_ix2) + ac1.m_vx1 + m_ix2))
let trdb = db(tr)
let trph = 180/pi*cph(tr)
let m_nyq = 0
let m_k = 1
while m_k < length(trdb)
  if trdb[m_k] > 0
    let m_a = floor((trph[m_k-1] + 180) / 360)
    let m_b = floor((trph[m_k] + 180) / 360)
    if m_b < m_a
      let m_nyq = m_nyq + 1
    end
    if m_b > m_a
      let m_nyq = m_nyq - 1
    end
  end
  let m_k = m_k + 1
end
echo "nyquist_net_crossings = $&m_nyq"
if m_nyq <> 0
  echo "loop: unstable, the return ratio encircles -1"
  echo "pm_deg = 0"
  echo "gm_db = 0"
  quit 0
end
let m_fc = -1
meas ac m_fc when trdb=0 fall=last
if m_fc < 0
  echo "ERROR: loop: the return ratio never crosses unity"
  quit 1
end
let m_ph = 0
meas ac m_ph find trph at=m_fc
let pm = 180 + m_ph
while pm > 180
  let pm = pm - 360
end
while pm <= -180
  let pm = pm + 360
end
let trph180 = trph - m_ph + pm - 180
let m_f180 = -1
meas ac m_f180 when trph180=-180 from=m_fc cross=1
let gm = 100
if m_f180 > 0
  meas ac m_g180 find trdb at=m_f180
  let gm = -m_g180
end
let fckhz = m_fc / 1000
echo "pm_deg = $&pm"
echo "gm_db = $&gm"
echo "fc_khz = $&fckhz"
.endc
.end
