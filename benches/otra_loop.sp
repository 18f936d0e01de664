* Kuscap bench otra_loop: return ratio at the OTRA output O: every path from O (R1 into CX and the buffer, R2 and CL into N) is on the return side.
* The cut, its probes and the analysis (Tian's method, with a Nyquist check)
* are described in benches/loop_tian.spice.
.include benches/loop_fixture.spice
vdd vdd 0 {vdd}
vsrc src 0 dc {vdd/2}
vshort out_ld out_drv dc 0
vshp vp_ld vp_drv dc 0
vshn vn_ld vn_drv dc 0
vi o_ld o_drv dc 0 ac 0
ii 0 o_ld dc 0 ac 0
vcut cut o_ld dc 0
.include benches/loop_tian.spice
