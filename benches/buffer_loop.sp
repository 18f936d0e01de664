* Kuscap bench buffer_loop: the margins of the two unity-gain amplifiers at the output,
* each return ratio taken at its own output with every load on the return side:
*   ref  the REF buffer (kuscap_buf), cut at its output: INN, the OTRA's REF and the
*        output pole (RO into CO, the driver's input) are on the return side; the
*        driver's output is tied to OUT;
*   drv  the output driver (kuscap_drv), cut at its output: its INN and the 5 pF load
*        on OUT are on the return side; the REF buffer's output is tied to REF.
* The fixed 5 pF is the load with the sampler's switch open; benches/sampler.sp
* settles with the switch closed (10 pF).
* Tian's two-injection method with a Nyquist check, as in benches/loop_tian.spice,
* once a loop. Prints ref_pm_deg, ref_gm_db, ref_fc_khz, drv_pm_deg, drv_gm_db,
* drv_fc_khz, and pm_deg and gm_db, the smaller of the two loops' (a loop that
* encircles -1 counts 0).
.include benches/loop_fixture.spice
vdd vdd 0 {vdd}
vsrc src 0 dc {vdd/2}
vshort o_ld o_drv dc 0
vshp vp_ld vp_drv dc 0
vshn vn_ld vn_drv dc 0
* the REF buffer's probe (vi, ii) and the driver's (vid, iid), each side to side
vi out_ld out_drv dc 0 ac 0
ii 0 out_ld dc 0 ac 0
vcut cut out_ld dc 0
vid out dout_drv dc 0 ac 0
iid 0 out dc 0 ac 0
vcutd cutd out dc 0
.control
set num_threads=1
* ---- ref ----
alter vi ac = 1
alter ii ac = 0
ac dec 40 1 1e8
let m_vx1 = v(cut)
let m_ix1 = i(vi)
alter vi ac = 0
alter ii ac = 1
ac dec 40 1 1e8
alter ii ac = 0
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
echo "ref_nyquist_net_crossings = $&m_nyq"
let pm = 0
let gm = 0
let fckhz = 0
if m_nyq <> 0
  echo "loop: ref: unstable, the return ratio encircles -1"
else
  let m_fc = -1
  meas ac m_fc when trdb=0 fall=last
  if m_fc < 0
    echo "ERROR: loop: ref: the return ratio never crosses unity"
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
end
set ref_pm = "$&pm"
set ref_gm = "$&gm"
echo "ref_pm_deg = $&pm"
echo "ref_gm_db = $&gm"
echo "ref_fc_khz = $&fckhz"
* ---- drv ----
alter vid ac = 1
alter iid ac = 0
ac dec 40 1 1e8
let m_vx1 = v(cutd)
let m_ix1 = i(vid)
alter vid ac = 0
alter iid ac = 1
ac dec 40 1 1e8
alter iid ac = 0
let m_vx2 = v(cutd)
let m_ix2 = i(vid)
let tr = -1/(1-1/(2*(ac3.m_ix1*m_vx2 - ac3.m_vx1*m_ix2) + ac3.m_vx1 + m_ix2))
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
echo "drv_nyquist_net_crossings = $&m_nyq"
let pm = 0
let gm = 0
let fckhz = 0
if m_nyq <> 0
  echo "loop: drv: unstable, the return ratio encircles -1"
else
  let m_fc = -1
  meas ac m_fc when trdb=0 fall=last
  if m_fc < 0
    echo "ERROR: loop: drv: the return ratio never crosses unity"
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
end
set drv_pm = "$&pm"
set drv_gm = "$&gm"
echo "drv_pm_deg = $&pm"
echo "drv_gm_db = $&gm"
echo "drv_fc_khz = $&fckhz"
let m_pr = $ref_pm
let m_pd = $drv_pm
let m_gr = $ref_gm
let m_gd = $drv_gm
let pmmin = m_pr
if m_pd < pmmin
  let pmmin = m_pd
end
let gmmin = m_gr
if m_gd < gmmin
  let gmmin = m_gd
end
echo "pm_deg = $&pmmin"
echo "gm_db = $&gmmin"
.endc
.end
