* Kuscap bench ac: small-signal response of the whole chain
* Prints corner_hz (-3 dB relative to the input), loss_10hz_db and atten_2k_db
* (both as positive losses in dB relative to the input), and stop_db, the smallest
* attenuation from 2 kHz to 10 MHz (positive dB relative to the input): the stop
* band, where the emulated capacitor fades and the output pole holds the loss.
.include benches/chain.spice
.include benches/ac_analysis.spice
