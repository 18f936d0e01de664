* Kuscap bench noise: output noise of the whole chain, .noise on transistors,
* integrated from 0.5 Hz to 250 Hz at OUT (the source's 10 kOhm included).
* Prints out_uv; writes the five largest device contributions to the log
* (as 'contrib NAME : V rms' lines, which are not figures).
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
print all > noise_contrib.txt
echo "five largest device contributions at OUT, 0.5 to 250 Hz (V rms):"
shell grep '^onoise_total_[^ ]* = ' noise_contrib.txt | grep -v '^onoise_total_[^ ]*_[a-z0-9]* = ' | sed 's/^onoise_total_\([^ ]*\) = */contrib \1 : /' | sort -t: -k2 -g -r | head -5
.endc
.end
