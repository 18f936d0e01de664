# Attempt 2 on op_default: a softer start-up boost

Row: op_default. Design note 34; attempt 1 (doc/attempts/opdefault_1_boost.md).

What was changed: the boost devices of attempt 1 made weak and long (1u/40u PMOS, a few
uA at full gate drive), so that GN and GP move by a few tenths of a volt above their
bias-set values instead of to the rails, and the boosted element stays a resistor of
tens of MOhm rather than a switch.

Runs and figures (plain ngspice, schematic chain, no guesses; as attempt 1):
- operating point: solved at tt (VP - P +0.7 mV); at ss 0 C Newton, both gmin steppings
  and source stepping failed and ngspice fell back to its transient operating point (VP
  at 0.07 V); at ff 70 C solved only by source stepping (both gmin steppings failed), and the
  ramps ended with VP 0.13 V from it;
- tt, following bias: VP - P -16 mV at 5 ms and -22 mV at 100 ms; late bias +18 and
  +23 mV.

Outcome: not kept: the operating point at ss 0 C was lost, and at tt the offset after
the ramp was no smaller than without a boost.
