* Kuscap bench fixture: the chain as the benches use it. Included by benches/chain.spice
* (which adds the operating-point guesses and options of benches/guesses.spice), by
* benches/op_default.sp (the operating point with ngspice's defaults, no guesses: design
* note 34) and by the design runs of benches/design/ (schematic core, no guesses).
* What the chain sees in use: the bench supplies VDD (set by each deck, at {vdd}),
* VREF at mid-supply and the 1 uA bias; the ECG source drives IN through a real
* 10 kOhm source impedance (kit rppd), and OUT is loaded by the 5 pF sampling
* capacitor of the next stage (kit cap_cmim). Each deck adds its own VDD source and
* its own signal source vsrc from node src to ground.
.include spice/kuscap.spice
* mid-supply reference from the bench: follows VDD, also during a supply ramp
evref vref 0 vdd 0 0.5
* bench bias current into IBIAS, taken from VDD so that it counts in the supply current
ibias vdd ibias dc 1u
* 10 kOhm source impedance: rppd 1u x 38.4u (70 Ohm heads + 260 Ohm/sq)
xrsrc src in 0 rppd w=1e-6 l=38.4e-6 m=1 b=0
xdut vdd 0 ibias vref in cx out kuscap
* 5 pF sampling capacitor of the next stage
xcload out 0 cap_cmim w=57.7e-6 l=57.7e-6 m=1
