* Kuscap bench ac: small-signal response of the whole chain
* Prints corner_hz (-3 dB relative to the input), loss_10hz_db and atten_2k_db
* (both as positive losses in dB relative to the input), and stop_db, the smallest
* attenuation from 2 kHz to 10 MHz (positive dB relative to the input): the stop
* band, where the emulated capacitor fades and the output pole holds the loss.
* Also prints, for no row, the emulated capacitance and its parallel loss from the
* admittance at CX: ceq_0p5hz_nf and ceq_1hz_nf (Im Y / omega) and gp_1hz_ns (Re Y,
* signed); see benches/ac_analysis.spice.
.include benches/chain.spice
.include benches/ac_analysis.spice
