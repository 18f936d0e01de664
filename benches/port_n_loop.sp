* Kuscap bench port_n_loop: return ratio at the N port amplifier's output VN: CFN and the
* gain stage's gate M6 are on the return side (N has no pseudo-resistor), and so is the
* rest of the chain (the OTRA, the buffer and the network, every other net joined).
* The cut, its probes and the analysis (Tian's return ratio, margins read at every
* crossing, and a current kick that tests the closed loop) are described in
* benches/loop_port.spice.
.include benches/loop_fixture.spice
vdd vdd 0 {vdd}
vshd out dout_drv dc 0
vsrc src 0 dc {vdd/2}
vshort o_ld o_drv dc 0
vshout out_ld out_drv dc 0
vshp vp_ld vp_drv dc 0
vi vn_ld vn_drv dc 0 ac 0
ii 0 vn_ld dc 0 ac 0 pwl(0 0 1 0)
vcut cut vn_ld dc 0
.include benches/loop_port.spice
