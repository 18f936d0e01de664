// Kuscap chip-level behavioural model (Verilog-A, continuous time only).
//
// Drops into a chip-level ngspice deck in place of the transistor subcircuit kuscap
// (spice/kuscap.spice), same ports in the same order: VDD VSS IBIAS VREF IN CX OUT.
// Compiled with OpenVAF (make model, model/model.mk) to build/model/kuscap.osdi and
// instanced as an N element whose .model card is of type kuscap.
//
// Every voltage is referred to VREF, the filter's signal ground.
//
//   IN --[rs]-- CX --+--[rf]-- CE --||ceq-- VREF    the emulated capacitor and its fade
//                    +--[1/gp]------------- VREF    its loss
//                    +--||cpar------------- VREF    the capacitance at CX that does not fade
//                    +--(inw, infl)-------- VREF    the core's noise current
//   REF = CX + vos (the buffer, an internal node)
//   REF --[ro]-- PO --||co-- VREF                   the output pole (PO an internal node)
//   OUT = PO + vosd + (vnw, vnfl)                   the output driver, unity gain
//   VDD --(idd)-- VSS                               the supply current
//   IBIAS --[rib]--(vib)-- VSS                      the bias input, where a diode would sit
//
// Parameters, their units, and the run that sets each one at a corner. The model bench
// (tools/model_bench.py) fits them from short runs of the transistors at that corner:
// transistors.sp, the whole chain in the bench fixture with a 0 V ammeter between Rs and
// CX (op, ac, .noise with each device's share), and outpole.sp, the kuscap_out cell alone.
// The defaults are typical values for a model run by hand (make model_tt).
//   rs    [Ohm]      series resistor IN to CX: Re (V(IN) - V(CX)) / I(Rs) at 1 Hz in the
//                    chain's ac, typ 487 kOhm; with its thermal noise 4kT/rs
//   ceq   [F]        emulated capacitance at CX: from Y(CX) = I(Rs) / V(CX) at the chain's
//                    own -3 dB corner, with gp and cpar taken off, 1/(Y - gp - j w cpar) =
//                    rf + 1/(j w ceq); typ 2.0 nF
//   rf    [Ohm]      resistance in series with ceq, the emulated capacitor's fade above a
//                    few kHz: the real part of the same 1/(Y - gp - j w cpar) (floored at
//                    1 Ohm), typ 15.9 kOhm (1/(2 pi rf ceq) = 5 kHz)
//   gp    [S]        loss conductance CX to VREF: Re Y(CX) at 1 Hz (floored at 0), typ 1 nS
//   cpar  [F]        capacitance at CX that does not fade (wire, Rs's body, the buffer's
//                    input): not fitted, the default 50 fF is used
//   inw   [A^2/Hz]   white part of the core's noise current at CX into VREF, and
//   infl  [A^2/Hz]   its flicker part, the density at 1 Hz, slope 1/f: a least-squares fit
//                    of the model's own OUT noise density, the driver's noise included, to
//                    the chain's .noise from 0.5 to 250 Hz (the density is linear in both);
//                    typ 1.4e-24 (1.2 pA/rtHz) and 0 (the tt fit: once the driver's flicker
//                    is its own, the fit leaves none at CX at tt and slow_cold). Named infl
//                    because inf is a reserved word of Verilog-A.
//   vos   [V]        the buffer's offset as seen at its output REF: V(REF) - V(IN) at the
//                    chain's operating point, typ 0 V
//   ro    [Ohm]      output pole's resistor REF to PO, and
//   co    [F]        its capacitor PO to VREF: the kuscap_out cell alone,
//                    Z = ro + 1/(j w co) at 1 kHz, typ 1.5 MOhm (with its thermal noise
//                    4kT/ro) and 50 pF
//   vosd  [V]        the output driver's offset, OUT over PO: V(OUT) - V(PO) at the chain's
//                    operating point, typ 0 V
//   vnw   [V^2/Hz]   white part of the driver's noise voltage at OUT, and
//   vnfl  [V^2/Hz]   its flicker part, the density at 1 Hz, slope 1/f: a least-squares fit
//                    of S = vnw + vnfl/f to the driver's devices' share of OUT's noise in
//                    the chain's .noise, 0.5 to 250 Hz (the rss of kuscap_drv's devices),
//                    typ 8e-16 (28 nV/rtHz) and 3.4e-13 (580 nV/rtHz at 1 Hz)
//   idd   [A]        supply current VDD to VSS, the bench's 1 uA bias not included: the
//                    chain's operating point, typ 25 uA
//   vib   [V]        IBIAS to VSS voltage where the line through the bias input's operating
//                    point crosses zero current, and
//   rib   [Ohm]      its slope: the chain's operating point at 1 uA and at 1.1 uA into
//                    IBIAS, typ 0.6 V and 100 kOhm
//
// rf, rs, ro and rib divide: each must be above zero (the ranges below say so). Noise
// comes from rs, ro, the core's noise current and the driver's noise voltage only; rf
// and gp are fitted elements and are silent. The driver is ideal apart from its offset
// and noise: no output resistance, no bandwidth limit (its loop crosses near 0.65 MHz,
// design note 32), so the 5 pF load on OUT does not touch the pole.

`include "constants.vams"
`include "disciplines.vams"

module kuscap(VDD, VSS, IBIAS, VREF, IN, CX, OUT);
    inout VDD, VSS, IBIAS, VREF, IN, CX, OUT;
    electrical VDD, VSS, IBIAS, VREF, IN, CX, OUT;
    electrical CE, REF, PO;    // internal: the emulated capacitor's plate, the buffer's
                               // output, the output pole's node

    parameter real rs   = 487e3  from (0:inf);
    parameter real ceq  = 2.0e-9 from (0:inf);
    parameter real rf   = 15.9e3 from (0:inf);
    parameter real gp   = 1e-9   from [0:inf);
    parameter real cpar = 50e-15 from [0:inf);
    parameter real inw  = 1.4e-24 from [0:inf);
    parameter real infl = 0.0     from [0:inf);
    parameter real vos  = 0.0;
    parameter real ro   = 1.5e6  from (0:inf);
    parameter real co   = 50e-12 from [0:inf);
    parameter real vosd = 0.0;
    parameter real vnw  = 8e-16  from [0:inf);
    parameter real vnfl = 3.4e-13 from [0:inf);
    parameter real idd  = 25e-6  from [0:inf);
    parameter real vib  = 0.6;
    parameter real rib  = 100e3  from (0:inf);

    analog begin
        // Rs, IN to CX, with its thermal noise
        I(IN, CX)    <+ V(IN, CX) / rs + white_noise(4 * `P_K * $temperature / rs, "rs");
        // the emulated capacitor: ceq behind its fade resistor rf
        I(CX, CE)    <+ V(CX, CE) / rf;
        I(CE, VREF)  <+ ceq * ddt(V(CE, VREF));
        // its loss, the capacitance that does not fade, and the core's noise
        I(CX, VREF)  <+ gp * V(CX, VREF) + cpar * ddt(V(CX, VREF));
        I(CX, VREF)  <+ white_noise(inw, "core_white") + flicker_noise(infl, 1, "core_flicker");
        // the buffer: REF follows CX, with its offset
        V(REF, VREF) <+ V(CX, VREF) + vos;
        // the output pole, RO with its thermal noise into CO
        I(REF, PO)   <+ V(REF, PO) / ro + white_noise(4 * `P_K * $temperature / ro, "ro");
        I(PO, VREF)  <+ co * ddt(V(PO, VREF));
        // the output driver: OUT follows PO, with its offset and its noise
        V(OUT, VREF) <+ V(PO, VREF) + vosd + white_noise(vnw, "drv_white")
                        + flicker_noise(vnfl, 1, "drv_flicker");
        // supply and bias input
        I(VDD, VSS)  <+ idd;
        I(IBIAS, VSS) <+ (V(IBIAS, VSS) - vib) / rib;
    end
endmodule
