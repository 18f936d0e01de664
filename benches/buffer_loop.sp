* Kuscap bench buffer_loop: return ratio at the buffer output OUT: INN, the OTRA's REF and the 5 pF load are all on the return side.
* The cut, its probes and the analysis (Tian's method, with a Nyquist check)
* are described in benches/loop_tian.spice.
.include benches/loop_fixture.spice
vdd vdd 0 {vdd}
vsrc src 0 dc {vdd/2}
vshort o_ld o_drv dc 0
vshp vp_ld vp_drv dc 0
vshn vn_ld vn_drv dc 0
vi out_ld out_drv dc 0 ac 0
ii 0 out_ld dc 0 ac 0
vcut cut out_ld dc 0
.include benches/loop_tian.spice
