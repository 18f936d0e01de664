* Kuscap design runs: header for the typical corner (tt, 3.3 V, 27 C, typical
* passives), for decks run with plain ngspice from the project root by
* `make design` (the sign-off benches get their header from signoff instead).
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerDIO.lib dio_tt
.param vdd=3.3
.temp 27
.include build/xschem/kuscap_otra.spice
.include build/xschem/kuscap_buf.spice
.include build/xschem/kuscap_bias.spice
.include build/xschem/kuscap_net.spice
.include build/xschem/kuscap_rs.spice
.include build/xschem/kuscap_out.spice
.include build/xschem/kuscap_drv.spice
