* Kuscap loop analysis with a closed-loop kick, included by otra_loop, port_p_loop and
* port_n_loop after they place the probe: vi (0 V, in series in the cut, driver side
* to load side), ii (into the load side, with a PWL that this file sets) and the load
* side aliased as CUT by a 0 V source. The return ratio T is Tian's, as in
* benches/loop_tian.spice; the margins are read differently:
* With a port's output cut, the rest of the OTRA loop can be unstable on its own, and with
* O cut on the extracted core the count reads -1 for a chain that settles (design notes
* 18 and 23), so T need not be the return ratio of a stable open loop, and then the Nyquist count alone
* says nothing (a nonzero count may be what a stable closed loop needs, and a count of
* 0 may hide an unstable one: with the planted fault tests/faults/cs_bypasses_rc.patch,
* which oscillates, the N cut counts 0 and reads 56 deg, run by hand at tt). So the
* closed loop itself is tested: a 100 nA, 1 us current kick into CUT in a transient;
* the chain is stable when the deviation of CUT 150 to 290 us after the kick is under
* a tenth of its largest in the first 50 us (kick_decay, the ratio). Then it prints:
*   nyquist_net_crossings  as loop_tian counts them (for the record);
*   pm_deg     the smallest angular distance of T from -1 at any unity crossing, deg;
*   gm_low_db  the smallest |T| where its phase crosses 180 deg (mod 360) with |T| > 1:
*              the gain reduction that would put T through -1 there (100 if none);
*   gm_db      the smallest 1/|T| where the phase crosses 180 deg with |T| < 1 (100 if
*              none from 1 Hz to 100 MHz);
*   fc_khz     the last unity crossing.
* A closed loop that does not settle prints pm_deg = 0 and gm_db = 0. A return ratio
* with no unity crossing prints no pm_deg: it has no phase margin to give.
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
let m_n = length(trdb)
* Nyquist count, as in benches/loop_tian.spice
let m_nyq = 0
let m_k = 1
while m_k < m_n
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
* every unity crossing: the angular distance of T from -1 there (the smallest kept)
let m_pm = 1000
let m_fc = -1
let m_k = 1
while m_k < m_n
  let m_d0 = trdb[m_k-1]
  let m_d1 = trdb[m_k]
  let m_up = 0
  if m_d0 <= 0
    if m_d1 > 0
      let m_up = 1
    end
  end
  if m_d0 > 0
    if m_d1 <= 0
      let m_up = 1
    end
  end
  if m_up > 0
    let m_x = m_d0 / (m_d0 - m_d1)
    let m_ph = trph[m_k-1] + m_x * (trph[m_k] - trph[m_k-1])
    let m_fc = real(frequency[m_k-1]) + m_x * (real(frequency[m_k]) - real(frequency[m_k-1]))
    let m_dist = m_ph - 180
    while m_dist > 180
      let m_dist = m_dist - 360
    end
    while m_dist <= -180
      let m_dist = m_dist + 360
    end
    let m_dist = abs(m_dist)
    if m_dist < m_pm
      let m_pm = m_dist
    end
  end
  let m_k = m_k + 1
end
* every crossing of 180 deg (mod 360): |T| there, above 1 (gain reduction) or below
let m_gml = 100
let m_gm = 100
let m_k = 1
while m_k < m_n
  let m_a = floor((trph[m_k-1] + 180) / 360)
  let m_b = floor((trph[m_k] + 180) / 360)
  if m_a <> m_b
    if trdb[m_k] > 0
      if trdb[m_k] < m_gml
        let m_gml = trdb[m_k]
      end
    else
      if -trdb[m_k] < m_gm
        let m_gm = -trdb[m_k]
      end
    end
  end
  let m_k = m_k + 1
end
let fckhz = m_fc / 1000
set pm = "$&m_pm"
set gml = "$&m_gml"
set gm = "$&m_gm"
set fckhz = "$&fckhz"
set fcfound = 0
if m_fc > 0
  set fcfound = 1
end
* the closed loop itself: a current kick into the cut net
alter @ii[pwl] = [ 0 0 10u 0 10.1u 1e-7 11u 1e-7 11.1u 0 ]
tran 0.1u 300u
let m_vend = v(cut)[length(v(cut))-1]
let m_dev = abs(v(cut) - m_vend)
let m_early = -1
let m_late = -1
meas tran m_early max m_dev from=10u to=60u
meas tran m_late max m_dev from=160u to=300u
if m_early < 1e-4
  echo "ERROR: loop: the kick did not move the cut net"
  quit 1
end
if m_late < 0
  echo "ERROR: port loop: no deviation found late in the kick run"
  quit 1
end
let decay = m_late / m_early
echo "kick_decay = $&decay"
if decay > 0.1
  echo "loop: the closed loop does not settle after the kick"
  echo "pm_deg = 0"
  echo "gm_db = 0"
  quit 0
end
if $fcfound = 0
  echo "loop: the return ratio never crosses unity from 1 Hz to 100 MHz: no phase margin"
  echo "gm_low_db = $gml"
  echo "gm_db = $gm"
  quit 0
end
echo "pm_deg = $pm"
echo "gm_low_db = $gml"
echo "gm_db = $gm"
echo "fc_khz = $fckhz"
.endc
.end
