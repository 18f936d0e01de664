* Kuscap design run DR4, the measure shared by dr4_net.sp (the schematic's kuscap_net)
* and dr4_core.sp (the extracted core), included after each deck's circuit: the deck
* drives O with ac 1 and holds N with the source VN, whose current is the line's current
* into N. Here: one R2 unit alone for R2_nominal = 25 units, then
* H = I(N) * R2_nominal / V(O) from 1 to 200 Hz and at 2 kHz (printed as dr4_* figures).
* one R2 unit alone, same size as in the cell, at the same common mode
* (10 mV across it, body on the substrate as in the cell)
VUC ucm 0 dc {vcm}
VU ua ucm dc 10m
XU ua ucm 0 rhigh w=0.5e-6 l=1.853e-3 m=1 b=0

.control
set num_threads=1
* sentinels: a figure still at 1e99 at the end was never measured
let magerr = 1e99
let pherr = 1e99
let mag2 = 1e99
let ph2 = 1e99
op
let ru = 10m / (-i(vu))
if length(ru) < 1
  echo ERROR dr4: unit resistance not measured
  quit 1
end
let r2nom = 25 * ru
set r2v = "$&r2nom"
echo dr4_r_unit_ohm = $&ru
echo dr4_r2_nominal_ohm = $r2v

* band 1 Hz .. 200 Hz
ac dec 50 1 200
let h = i(vn) * $r2v / v(o)
if length(h) < 50
  echo ERROR dr4: ac analysis over 1..200 Hz returned too few points
  quit 1
end
let emag = (mag(h) - 1) * 100
let eph = cph(h) * 180 / pi
let emx = vecmax(emag)
let emn = vecmin(emag)
if abs(emx) > abs(emn)
  let magerr = emx
else
  let magerr = emn
end
let pmx = vecmax(eph)
let pmn = vecmin(eph)
if abs(pmx) > abs(pmn)
  let pherr = pmx
else
  let pherr = pmn
end
if abs(mag(h[0]) - 1) > 0.05
  echo ERROR dr4: H at 1 Hz is not within 5 % of 1: the network or the measure is broken
  quit 1
end
if abs(magerr) > 1e98 | abs(pherr) > 1e98
  echo ERROR dr4: the 1..200 Hz measure found nothing
  quit 1
end
echo dr4_mag_err_pct = $&magerr
echo dr4_phase_err_deg = $&pherr

* the same at 2 kHz
ac lin 1 2000 2000
let h2 = i(vn) * $r2v / v(o)
if length(h2) < 1
  echo ERROR dr4: ac analysis at 2 kHz found nothing
  quit 1
end
let mag2 = (mag(h2) - 1) * 100
let ph2 = cph(h2) * 180 / pi
if abs(magerr) > 1e98 | abs(pherr) > 1e98 | abs(mag2) > 1e98 | abs(ph2) > 1e98
  echo ERROR dr4: a measure found nothing
  quit 1
end
echo dr4_mag_err_2k_pct = $&mag2
echo dr4_phase_err_2k_deg = $&ph2
quit 0
.endc
.end
