* Kuscap design runs: header for the slow_cold corner (ss, 3.0 V, 0 C, wcs
* passives, as the sign-off corner), for decks run with plain ngspice from the project root by
* `make design` (the sign-off benches get their header from signoff instead).
.lib cornerMOShv.lib mos_ss
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.lib cornerDIO.lib dio_ss
.param vdd=3.0
.temp 0
.include build/xschem/kuscap_otra.spice
.include build/xschem/kuscap_buf.spice
.include build/xschem/kuscap_bias.spice
.include build/xschem/kuscap_net.spice
.include build/xschem/kuscap_rs.spice
.include build/xschem/kuscap_out.spice
.include build/xschem/kuscap_drv.spice
