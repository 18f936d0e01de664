* Kuscap design runs: header for the fast_hot corner (ff, 3.6 V, 70 C, bcs
* passives, as the sign-off corner), for decks run with plain ngspice from the project root by
* `make design` (the sign-off benches get their header from signoff instead).
.lib cornerMOShv.lib mos_ff
.lib cornerRES.lib res_bcs
.lib cornerCAP.lib cap_bcs
.lib cornerDIO.lib dio_ff
.param vdd=3.6
.temp 70
.include build/xschem/kuscap_otra.spice
.include build/xschem/kuscap_buf.spice
.include build/xschem/kuscap_bias.spice
.include build/xschem/kuscap_net.spice
.include build/xschem/kuscap_rs.spice
.include build/xschem/kuscap_out.spice
.include build/xschem/kuscap_drv.spice
