# Attempt 4 on op_default: a common-mode servo of the ports, boosted at start-up

Row: op_default. Design note 35; attempts 1 to 3 (doc/attempts/opdefault_[123]_*.md)
each tuned the bias-set element; this one changes the design: a second DC path that acts
on the ports' common mode only.

Why the common mode: after a ramp the chain's CX and O sit within 0.05 mV of the
operating point; only VP and VN are off, by the same amount (d_vp_mv and d_vn_mv agree to
0.01 mV in every run). Their difference is held by the OTRA's own loop through R2; their
mean is the charge left on CFP and CFN, which only the 0.03 Hz element removes.

What was changed (a netlist added to kuscap_otra in plain ngspice decks; nothing drawn):
- a sense pair, NMOS 4u/4u: VP and VN on one side, P and N on the other, so its balance
  is VP + VN = P + N, the element's own zero; PMOS loads 2u/10u;
- equal copies into P and N: a PMOS copy of one load sources into each port, an NMOS
  copy (through a PMOS 1:1 and an NMOS diode) of the other sinks from each, so the pair
  moves only the common mode, and I(P) - I(N) sees only their mismatch;
- first cut: the servo always on, tail 8 nA, copies 1/125 (37 pA each);
- then a start-up boost: the tail's larger part switched by a node K that a 0.4 to
  0.6 pF MIM couples up from VDD at the ramp and a 20 pA bias-derived sink discharges
  (about 60 ms after the bias arrives); at the operating point K is at VSS. Variants: a
  small always-on tail (6 to 20 pA), and clamps that hold the copies' gates off once K
  has fallen.

Runs and figures (plain ngspice on the schematic chain, benches/op_default.sp's deck and
an operating-point deck, no guesses, build/scratch, not committed); err_mv as the row:
- always on (37 pA copies): operating point solved at tt, ss 0 C and ff 70 C; err_mv
  0.61, 0.23 and 1.66 mV. But the servo's corner is about 8 Hz, inside the band (the
  ports' common mode swings with the signal: VP = REF - Q/CF, about 0.25 V at 50 Hz), and
  its copies' shot noise took the noise bench to 9.03 uV at tt and 10.21 uV at ff 70 C
  (noise_hot's limit is 10; 7.78 and 9.17 uV without it). With 9 pA copies it was too
  slow (40 mV at ff) and the operating point failed at tt.
- boosted, 6 pA always-on tail: solved at the three corners; 7.3, 2.1 and 62.3 mV (at ff
  the weak tail's copies are at the level of the junctions' leakage: VP - P +73 mV at the
  operating point).
- boosted, copies clamped off once K has fallen: 1.87 mV at ff 70 C (VP - P +0.3 mV at
  the operating point), but with ngspice's defaults the operating point failed at tt and
  at ss 0 C (Newton, both gmin steppings and source stepping; the transient fallback has
  VP at 0.06 V). Of four variants of it (one clamp only, no clamps, stronger inverters,
  no always-on tail; operating-point deck only) two solved at ss 0 C (the one-clamp
  variant with VP 132 mV below P) and none at tt.
- a timer with an inverter and a keeper: solved in one deck at ss 0 C and failed in the
  other (the same netlist, the input from a VCVS instead of a V source).

Outcome: not kept. A servo fast enough to clear the start-up offset within the run has
its corner inside the band unless it is switched off after start-up; switched, the row
can be met at each corner where the operating point solves, but whether ngspice's
defaults solve it moved between corners and decks with changes that carry no design
reason (a switch's gate net, a tail's length), as with attempts 2 and 3. Nothing here
makes the operating point robust, so op_default stays open with the landed design's
figures in signoff/pending.
