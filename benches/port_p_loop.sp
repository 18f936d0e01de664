* Kuscap bench port_p_loop: return ratio at the P port amplifier's output VP: CFP, P's
* pseudo-resistor and the gain stage's gate M5 are on the return side, and so is the
* rest of the chain (the OTRA, the buffer and the network, every other net joined).
* The cut, its probes and the analysis (Tian's return ratio, margins read at every
* crossing, and a current kick that tests the closed loop) are described in
* benches/loop_port.spice. Here T is that of an unstable open loop: with VP cut, the rest
* of the OTRA loop is unstable on its own; T(0) is real and positive (+55 dB at tt) and
* its phase rises, through +180 deg at |T| > 1 near 100 kHz (a net Nyquist count of -1),
* and |T| crosses 1 several times near 0.5 to 1 MHz (signoff sim, every corner).
.include benches/loop_fixture.spice
vdd vdd 0 {vdd}
vshd out dout_drv dc 0
vsrc src 0 dc {vdd/2}
vshort o_ld o_drv dc 0
vshout out_ld out_drv dc 0
vshn vn_ld vn_drv dc 0
vi vp_ld vp_drv dc 0 ac 0
ii 0 vp_ld dc 0 ac 0 pwl(0 0 1 0)
vcut cut vp_ld dc 0
.include benches/loop_port.spice
