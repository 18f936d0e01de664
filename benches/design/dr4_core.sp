* Kuscap design run DR4 on the extracted core: the same measure as dr4_net.sp, at tt,
* on the R2 line as drawn: the core's flat netlist from signoff's extraction
* (build/extracted/kuscap_core.spice, written by make lvs), with its inner net n made
* a port by make dr4 (build/design/kuscap_core_n.spice; nothing else changed). Every
* port but O is held at DC (VSS 0, VDD at the supply, every other at 1.65 V), O is
* driven, and H = I(N) * R2_nominal / V(O) is read as in dr4_net.sp, so it takes in
* what the layout adds: the line's wiring and its coupling to the nets around it.
* Run from the project root: make dr4

.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include diodes.lib
.include build/design/kuscap_core_n.spice

.param vcm=1.65

* the core: VDD VSS IB_OTRA VREF CX O REF OD VPO VP VNO VN, then n
XCORE vdd 0 ib vref cx o ref od vpo vp vno vn n kuscap_core
VDD vdd 0 dc 3.3
VIB ib 0 dc {vcm}
VREF vref 0 dc {vcm}
VCX cx 0 dc {vcm}
VREFB ref 0 dc {vcm}
VOD od 0 dc {vcm}
VVPO vpo 0 dc {vcm}
VVP vp 0 dc {vcm}
VVNO vno 0 dc {vcm}
VVN vn 0 dc {vcm}
VO o 0 dc {vcm} ac 1
* N at AC ground; I(VNN) is the current out of the core's net n
VNN n 0 dc {vcm}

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
  echo ERROR dr4x: unit resistance not measured
  quit 1
end
let r2nom = 25 * ru
set r2v = "$&r2nom"
echo dr4x_r_unit_ohm = $&ru
echo dr4x_r2_nominal_ohm = $r2v

* band 1 Hz .. 200 Hz
ac dec 50 1 200
let h = i(vnn) * $r2v / v(o)
if length(h) < 50
  echo ERROR dr4x: ac analysis over 1..200 Hz returned too few points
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
  echo ERROR dr4x: H at 1 Hz is not within 5 % of 1: the network or the measure is broken
  quit 1
end
if abs(magerr) > 1e98 | abs(pherr) > 1e98
  echo ERROR dr4x: the 1..200 Hz measure found nothing
  quit 1
end
echo dr4x_mag_err_pct = $&magerr
echo dr4x_phase_err_deg = $&pherr

* the same at 2 kHz
ac lin 1 2000 2000
let h2 = i(vnn) * $r2v / v(o)
if length(h2) < 1
  echo ERROR dr4x: ac analysis at 2 kHz found nothing
  quit 1
end
let mag2 = (mag(h2) - 1) * 100
let ph2 = cph(h2) * 180 / pi
if abs(magerr) > 1e98 | abs(pherr) > 1e98 | abs(mag2) > 1e98 | abs(ph2) > 1e98
  echo ERROR dr4x: a measure found nothing
  quit 1
end
echo dr4x_mag_err_2k_pct = $&mag2
echo dr4x_phase_err_2k_deg = $&ph2
quit 0
.endc
.end
