# Attempt 3 on op_default: a stronger bias-set element

Row: op_default. Design note 34.

What was changed: the element's current raised about a hundredfold, so that an offset
left by the ramp decays within the run: MQN/MQP 10u/4u instead of 1u/4u, and the
generator's wide diodes MLTB/MLUB 10u instead of 100u (ten times the element's Vgs
step), for a conductance near 0 V of a few hundred pS (a corner of a few Hz with CFP).
A 6u/4u element was run too.

Runs and figures (plain ngspice, schematic chain, no guesses; build/scratch, not
committed):
- 10u/4u with 10u diodes, with attempt 1's boost in place: operating point solved at tt
  (VP - P 0.0 mV); at ss 0 C Newton, both gmin steppings and source stepping failed
  (ngspice's transient operating point: VP 0.07 V, P 0.40 V); at ff 70 C solved by
  source stepping only;
- 6u/4u, no boost, the guide then on an inner node of its own: operating point solved at
  tt and ff, failed at ss 0 C as above; at tt, after a ramp with the bench's constant
  1 uA bias, VP - P -19 mV at 100 ms, as with the 1u element in the same deck (-21 mV).

Outcome: not kept. A stronger element loses the operating point at ss 0 C, and the
offset after the ramp at tt did not shrink with it (it is not the element's slew that
holds it). The kept element (1u/4u, design note 34) solves at every corner with the
4u/1u guide, and op_default stays open with its figures in signoff/pending.
