# Attempt 3 on step_tail and startup_ports: a wider pseudo-resistor

Rows: step_tail and startup_ports. Design note 14.

What was changed: P's pseudo-resistor devices (MRAP to MRDP) 3u/1u instead of
2u/1u, to make VP's DC path more conductive, so that fA currents at P leave VP
nearer P.

Runs and figures (schematic core, ss, 0 C): VP - P at the operating point moved
from -0.2 V to -29 mV (abstol 1e-15 and 1e-16 agree), which meets startup_ports'
100 mV there; but the operating point then failed at slow_cold in two benches
(ngspice's transient fallback), and widths of 2.5u, 3.5u and 4u alternated between
solving and failing from one bench to the next.

Outcome: not kept. A bench whose operating point falls back is not a measurement
(design notes 5 and 26); the pseudo-resistor stays 2u/1u. What would reach both
rows is a DC path for VP that is defined to a few mV and linear (design note 16),
or a gain stage whose input range takes 2.1 times the input swing.
