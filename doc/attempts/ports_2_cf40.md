# Attempt 2 on step_tail and startup_ports: feedback capacitors of 40 pF

Rows: step_tail and startup_ports. Design note 14.

What was changed: CFP = CFN = 40 pF instead of 20 pF, which halves VP's excess swing
(VP follows 1 + (Cs + CD)/CFP times the input about its DC) and so the depth of the
step at the gain stage's input.

Runs and figures (schematic core, tt): the in-band noise (noise bench, 0.5 to 250 Hz)
rose from 8.0 to 9.3 uV: the gain stage's noise reaches the ports as s·CF·vn, so a
larger CF lets more of it through; the noise row's limit is 10 uV and DR7's hot
corner read higher still.

Outcome: not kept. The step's depth falls, but the noise margin it costs is the
whole of what the noise rows have left, and startup_ports is not changed by CF.
