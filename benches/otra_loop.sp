* Kuscap bench otra_loop: return ratio at the OTRA output O: every path from O (R1 into CX
* and the buffer, R2 and CL into N) is on the return side.
* The cut, its probes and the analysis (Tian's return ratio, margins read at every unity
* crossing, and a current kick that tests the closed loop) are described in
* benches/loop_port.spice. The kick is needed on the extracted core: there T at 1 Hz reads
* +92 deg (the schematic's -93 deg) and its phase rises through 180 deg at |T| > 1 near
* 250 Hz, a net Nyquist count of -1, while the closed loop settles (design note 23); above
* 1 kHz both cores give the same T, crossing unity once near 37 kHz.
.include benches/loop_fixture.spice
vdd vdd 0 {vdd}
vshd out dout_drv dc 0
vsrc src 0 dc {vdd/2}
vshort out_ld out_drv dc 0
vshp vp_ld vp_drv dc 0
vshn vn_ld vn_drv dc 0
vi o_ld o_drv dc 0 ac 0
ii 0 o_ld dc 0 ac 0 pwl(0 0 1 0)
vcut cut o_ld dc 0
.include benches/loop_port.spice
