* Kuscap model runs: header for the typical corner (tt, 3.3 V, 27 C, typical passives),
* the corner's lines only (no cells: the model stands in for them). Used by
* `make model_tt` (tools/model_run.py --header); in sign-off, $SIGNOFF_HEADER takes its place.
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerDIO.lib dio_tt
.param vdd=3.3
.temp 27
