* Kuscap bench noise: output noise of the whole chain, .noise on transistors,
* integrated from 0.5 Hz to 250 Hz at OUT (the source's 10 kOhm included).
* Prints out_uv, and out_wide_uv, the output noise integrated from 0.5 Hz to 10 MHz
* (a second .noise run, wideband, for the datasheet). Writes the noise1 spectra to noise_spectra.raw (ASCII), from
* which tools/noise_top.py (the bench's post script) lists the five largest
* device contributions in the log as 'contrib NAME : V rms' lines, not figures;
* the raw file holds the 0.5 to 250 Hz run only (written before the wideband run).
.include benches/chain.spice
vdd vdd 0 {vdd}
vsrc src 0 dc {vdd/2} ac 1
.control
set num_threads=1
noise v(out) vsrc dec 40 0.5 250 1
setplot noise2
let m_nz = -1
let m_nz = onoise_total
if m_nz <= 0
  echo "ERROR: noise: no integrated output noise"
  quit 1
end
let outuv = m_nz * 1e6
echo "out_uv = $&outuv"
setplot noise1
set filetype=ascii
write noise_spectra.raw
noise v(out) vsrc dec 40 0.5 1e7 1
setplot noise4
let m_nw = -1
let m_nw = onoise_total
if m_nw <= noise2.m_nz
  echo "ERROR: noise: no wideband integrated output noise"
  quit 1
end
let outwuv = m_nw * 1e6
echo "out_wide_uv = $&outwuv"
.endc
.end
