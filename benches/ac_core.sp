* Kuscap bench ac on the extracted core: benches/ac.sp's analysis with the fixture whose
* operating-point guesses name the extracted core's nets (signoff/kuscap_core.toml).
.include benches/chain_core.spice
.include benches/ac_analysis.spice
