* Kuscap design run DR4 on the extracted core: the same measure as dr4_net.sp, at tt,
* on the R2 line as drawn: the core's flat netlist from signoff's extraction
* (build/extracted/kuscap_core.spice, written by make lvs), with its inner net n made
* a port by make dr4 (build/design/kuscap_core_n.spice; nothing else changed). Every
* port but O is held at DC (VSS 0, VDD at the supply, every other at 1.65 V), O is
* driven, and H = I(N) * R2_nominal / V(O) is read as in dr4_net.sp (the shared
* measure benches/design/dr4_measure.spice), so it takes in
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
* N at AC ground; I(VN) is the current out of the core's net n
VN n 0 dc {vcm}

.include benches/design/dr4_measure.spice
