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

.include benches/design/dr4_measure.spice
