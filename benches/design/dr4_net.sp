* Kuscap design run DR4: net-only .ac of kuscap_net at tt.
* The R2 ladder (25 rhigh units with their body capacitance) and CL, driven
* at O, N held at AC ground (in the chain N is a virtual ground at REF = OUT).
* H = I(N) * R2_nominal / V(O) should be 1: within +-1 % and +-1 deg up to
* 200 Hz (DR4). R2_nominal = 25 x one rhigh unit, simulated here at DC.
* Run from the project root: ngspice -b benches/design/dr4_net.sp
* Other corners by hand: change res_typ/cap_typ to res_wcs/cap_wcs or
* res_bcs/cap_bcs.

.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include diodes.lib
.include build/xschem/kuscap_net.spice

.param vcm=1.65

* the cell: CX O N P VREF VSS
XNET cx o n p vref 0 kuscap_net

VO o 0 dc {vcm} ac 1
* N at AC ground; I(VN) is the current out of the cell's N port
VN n 0 dc {vcm}
VCX cx 0 dc {vcm}
VP p 0 dc {vcm}
VREF vref 0 dc {vcm}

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
