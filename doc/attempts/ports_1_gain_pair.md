# Attempt 1 on step_tail and startup_ports: the gain stage's pair in weak inversion

Rows: step_tail (the gain stage's tail node CSG in a 0.5 V input step, at least
150 mV) and startup_ports (|VP - P| and |VN - N|, at most 100 mV). Design note 14.

What was changed: the gain stage's pair M5/M6 from 40u/8u to 160u/4u (the same
640 um2 of gate), so that it runs in weak inversion with a Vgs near 0.6 V
instead of 0.76 V and leaves CSG more headroom when VP swings down.

Runs and figures (schematic core, slow_cold):
- hand runs of a step deck: CSG's lowest point in the step rose from 0.07 to 0.17 V;
- benches/step.sp (abstol 1e-15): 27.6 mV from the solved operating point, where VP
  sits 0.26 to 0.29 V below P; 432 mV from the state after a supply ramp;
- startup_ports: unchanged by this attempt (the offset between VP and P is set by the
  pseudo-resistor, not by the gain stage).

Outcome: kept (it helps step_tail from the ramped state), but both rows still miss
from the solved operating point at slow_cold.
