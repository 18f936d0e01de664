# Attempt 1 on op_default: a start-up boost of the ports' DC path

Row: op_default (the operating point found with ngspice's defaults against the state a
supply ramp reaches, V(CX), V(O), V(VP), V(VN) within 5 mV). Design note 34.

Starting point: the bias-set DC path of design note 34 (MQN/MQP on each port, gates from
the REF-referenced generator, the diode guide sharing the element's middle node). Its
conductance near 0 V is 3 to 4 pS (corner near 0.03 Hz with CFP), so whatever offset the
ramp leaves between VP and P decays over seconds, while the ramp run lasts 100 ms.

What was changed: a timer that strengthens the element for the first milliseconds after
the bias arrives. A node T on an NMOS gate capacitor (60u/60u) charged from VDD by a
1u/100u PMOS copy of the bias (about 8 nA); while T is low, a 2u/4u PMOS (gate T) pulls GN
up and a second one, through an NMOS mirror, pulls GP down; both turn off as T reaches VDD.
In the operating point T sits at VDD and the boost is off.

Runs and figures (plain ngspice, schematic chain, no guesses; operating point, then VDD
ramped from 0 in 100 us with the bias following it, then with the bias 5 ms late; VP - P
in mV at the end of each 100 ms run; build/scratch, not committed):
- operating point: solved at tt, ss 0 C and ff 70 C, VP - P +0.3, +3.8, -0.3 mV;
- following bias: -24.5 (tt), -9.9 (ss), -27.2 (ff); late bias: +5.9, +49, -22;
- a trace at ff: VP - P stayed within 0.1 mV while the boost was on, but CX sat 36 mV off
  its final value then (the boosted element is close to a switch: GN reached VDD, the
  ports turned resistive and the OTRA's DC balance moved); when the boost ended CX
  settled in about 3 ms and P, which follows CX, took VP - P to -37 mV, left to the
  weak element.

Outcome: not kept. The boost has to be soft enough to leave the OTRA's balance alone
(attempt 2) and long enough to outlast the chain's settling.
