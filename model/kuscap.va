// Kuscap chip-level behavioural model (Verilog-A, continuous time only).
//
// Drops into a chip-level ngspice deck in place of the transistor subcircuit kuscap
// (spice/kuscap.spice), same ports in the same order: VDD VSS IBIAS VREF IN CX OUT.
// Compiled with OpenVAF (make model, model/model.mk) to build/model/kuscap.osdi and
// instanced as an N element whose .model card is of type kuscap.
//
// Every voltage is referred to VREF, the filter's signal ground; s is the Laplace variable.
//
//   IN --[rs/2]-- RM --[rs/2]-- CX                  Rs, its body capacitance cbs at RM to VSS
//   I(CX) = gp V(CX) + s cpar V(CX) + s ceq E(s) V(CX) + (inw, infl)
//                                                   the emulated capacitor, its loss, the
//                                                   capacitance that does not fade, the noise
//   REF = B(s) V(CX) + vos                          the buffer (REF an internal node)
//   REF --[ro]-- PO --||(co + cdi)-- VREF           the output pole and the driver's input
//   OUT = D(s) V(PO) + vosd + (vnw, vnfl)           the output driver
//   VDD --(idd)-- VSS                               the supply current
//   IBIAS --[rib]--(vib)-- VSS                      the bias input, where a diode would sit
//
// E(s), B(s) and D(s) are products of sections (1 + n1 x + n2 x^2) / (1 + d1 x + d2 x^2),
// x = s / we for E (we = 2 pi 100 kHz) and x = s / wb for B and D (wb = 2 pi 1 MHz), each
// 1 at DC. A section's parameter is named for its transfer (e, b, d), its number, and its
// coefficient: e2d1 is d1 of E's second section. A first-order section has n2 or d2 at 0.
//
// What the transistors show, and so what E carries (design note 36): the emulated
// capacitor ceq holds to about 1 kHz (its series resistance, RC/Km in the ideal, is E's
// first-order term, printed by the bench as rf_kohm); it fades into a series resonance near 3 to
// 5 kHz (the OTRA loop crossing: E's lowest pole pair, the bench's fade_khz and fade_q)
// and is inductive above it; where the emulation stops R1's feed-through takes over, the
// current (V(CX) - V(O))/R1 with O no longer driven: s ceq E(s) tends to 1/r1 at high
// frequency (E's leading coefficients are tied so); between about 50 kHz and 1 MHz the
// OTRA's output O swings several times CX (the R1 path's resonance near 400 to 600 kHz,
// DR3's negative Re Y(CX), design note 29), E's upper poles and zeros, right-half-plane
// zeros among them.
//
// Parameters, their units, and the run that sets each one at a corner. The model bench
// (tools/model_bench.py) fits them from short runs of the transistors at that corner:
// transistors.sp, the whole chain in the bench fixture with a 0 V ammeter between Rs and
// CX (op, ac of OUT, CX, IN, I(Rs), REF, PO and the OTRA's output O, .noise with each
// device's share); outpole.sp, the kuscap_out cell alone; rsalone.sp, the kuscap_rs cell
// alone. None is read at the chain's corner or from OUT's response, which the bench then
// compares with the model's. The defaults are the tt fit, for a run by hand (make model_tt).
//   rs    [Ohm]      series resistor IN to CX, and
//   cbs   [F]        its body capacitance to VSS (rppd), at its middle: the kuscap_rs cell
//                    alone, Z21 = V(IN) / I(CX) with CX held, rs = Re Z21 at 1 Hz and
//                    cbs = 4 Im Z21 / (w rs^2) at 100 kHz; typ 487 kOhm (with the thermal
//                    noise of each half) and 0.54 pF
//   gp    [S]        loss conductance CX to VREF: Re Y(CX) at 1 Hz in the chain's ac,
//                    Y(CX) = I(Rs) / V(CX), carried with its sign; typ 0.28 nS
//   cpar  [F]        capacitance at CX that does not fade (the buffer's input, the wires,
//                    R1's body): Im (Y(CX) - (1 - V(O)/V(CX)) / r1) / w at 3 MHz, above
//                    the OTRA's reach; typ 8.9 pF
//   ceq   [F]        the emulated capacitance: Im (Y(CX) - j w cpar) / w at 10 Hz, a decade
//                    below the lowest corner and above the ports' DC path; typ 2.00 nF
//   e1n1 .. e3d2     E's three sections: E(s) = (1 - V(O)/V(CX)) / (s r1 ceq), with r1 the
//                    R1 path's resistance, Re (1 - V(O)/V(CX)) / Y(CX) at 100 Hz (the bench
//                    prints it as r1_mohm, typ 1.49 MOhm): five zeros and six poles, fitted
//                    first to 1 - V(O)/V(CX) (linear least squares, Sanathanan-Koerner)
//                    and then to Y(CX) (Levenberg-Marquardt on the log of Y, each point
//                    weighted by how much it moves V(CX) in the fixture) from 1 kHz to
//                    3 MHz, with s ceq E(s) -> 1/r1 as s grows (R1's feed-through); the
//                    poles must lie in the left half plane or the bench fails
//   vos   [V]        the buffer's offset as seen at its output REF: V(REF) - V(IN) at the
//                    chain's operating point, typ -0.1 mV
//   b1n1 .. b2d2     B's two sections, the buffer's closed-loop response: V(REF)/V(CX) in
//                    the chain's ac from 10 kHz to 3 MHz, two zeros and three poles, fitted
//                    as E is (uniform weights); -1.8 dB at 1 MHz at tt
//   ro    [Ohm]      output pole's resistor REF to PO, and
//   co    [F]        its capacitor PO to VREF: the kuscap_out cell alone,
//                    Z = ro + 1/(j w co) at 1 kHz, typ 1.5 MOhm (with its thermal noise
//                    4kT/ro) and 50 pF
//   cdi   [F]        the output driver's input capacitance at PO (its pair's gates), from
//                    the chain's ac: Im (V(REF)/V(PO) - 1) / (w ro) - co at 20 kHz; typ 2.9 pF
//   vosd  [V]        the output driver's offset, OUT over PO: V(OUT) - V(PO) at the chain's
//                    operating point, typ 0.3 mV
//   d1n1 .. d2d2     D's two sections, the output driver's closed-loop response with the
//                    fixture's 5 pF on OUT: V(OUT)/V(PO) in the chain's ac from 10 kHz to
//                    3 MHz, two zeros and three poles, fitted as B is; -3.6 dB at 1 MHz
//                    at tt
//   vnw   [V^2/Hz]   white part of the driver's noise voltage at OUT, and
//   vnfl  [V^2/Hz]   its flicker part, the density at 1 Hz, slope 1/f: a least-squares fit
//                    of S = vnw + vnfl/f to the driver's devices' share of OUT's noise in
//                    the chain's .noise, 0.5 to 250 Hz (the rss of kuscap_drv's devices),
//                    typ 8e-16 (28 nV/rtHz) and 3.4e-13 (580 nV/rtHz at 1 Hz)
//   inw   [A^2/Hz]   white part of the core's noise current at CX into VREF, and
//   infl  [A^2/Hz]   its flicker part, the density at 1 Hz, slope 1/f: a least-squares fit
//                    of the model's own OUT noise density, the driver's noise included, to
//                    the chain's .noise from 0.5 to 250 Hz (the density is linear in both);
//                    typ 1.4e-24 (1.2 pA/rtHz) and 0. Named infl because inf is a reserved
//                    word of Verilog-A.
//   idd   [A]        supply current VDD to VSS, the bench's 1 uA bias not included: the
//                    chain's operating point, typ 31 uA
//   vib   [V]        IBIAS to VSS voltage where the line through the bias input's operating
//                    point crosses zero current, and
//   rib   [Ohm]      its slope: the chain's operating point at 1 uA and at 1.1 uA into
//                    IBIAS, typ 0.66 V and 117 kOhm
//
// rs, ro and rib divide: each must be above zero (the ranges below say so). Noise comes
// from rs, ro, the core's noise current and the driver's noise voltage only; the fitted
// sections are silent. The driver is a voltage source: its response D was fitted with the
// fixture's 5 pF on OUT, and another load does not change it. The sections' states are
// internal nodes, in volts, with unit conductances (1 S) standing for their equations.

`include "constants.vams"
`include "disciplines.vams"

// One section of a transfer, from its input u, with the states a = u / (1 + d1 x + d2 x^2)
// and b = x a (x = s/w0): u = a + d1 b + d2 b'/w0 and b = a'/w0. Its output
// (1 + n1 x + n2 x^2) a is section_out(u, a, b, ...) below, in the states and the input.
`define SECTION(a, b, u, d1, d2, w0) \
    I(a, VREF) <+ V(a, VREF) + d1 * V(b, VREF) + d2 * ddt(V(b, VREF)) / w0 - (u); \
    I(b, VREF) <+ V(b, VREF) - ddt(V(a, VREF)) / w0;

module kuscap(VDD, VSS, IBIAS, VREF, IN, CX, OUT);
    inout VDD, VSS, IBIAS, VREF, IN, CX, OUT;
    electrical VDD, VSS, IBIAS, VREF, IN, CX, OUT;
    electrical RM, REF, PO;              // internal: Rs's middle, the buffer's output,
                                         // the output pole's node
    electrical ea1, eb1, ea2, eb2, ea3, eb3;   // E's sections' states
    electrical ba1, bb1, ba2, bb2;             // B's
    electrical da1, db1, da2, db2;             // D's

    localparam real we = 2 * `M_PI * 1e5;
    localparam real wb = 2 * `M_PI * 1e6;

    // defaults: the tt fit (signoff sim signoff/kuscap.toml model --corner tt, params.txt)
    parameter real rs   = 487.37e3 from (0:inf);
    parameter real cbs  = 0.5428e-12 from [0:inf);
    parameter real gp   = 0.2805e-9;
    parameter real cpar = 8.854e-12 from [0:inf);
    parameter real ceq  = 2.0045e-9 from (0:inf);
    parameter real e1n1 = 7.03557, e1n2 = 15.8116, e1d1 = 20.9917, e1d2 = 686.335;
    parameter real e2n1 = -0.213751, e2n2 = -0.0954651, e2d1 = 10.0980, e2d2 = 2.96895;
    parameter real e3n1 = -0.0551347, e3n2 = 0.0, e3d1 = 0.247410, e3d2 = 0.0768794;
    parameter real vos  = -0.12e-3;
    parameter real b1n1 = 0.888602, b1n2 = -0.0869352, b1d1 = 0.717831, b1d2 = 0.219707;
    parameter real b2n1 = 0.0, b2n2 = 0.0, b2d1 = 1.33158, b2d2 = 0.0;
    parameter real ro   = 1.4989e6  from (0:inf);
    parameter real co   = 50.071e-12 from [0:inf);
    parameter real cdi  = 2.847e-12;
    parameter real vosd = 0.31e-3;
    parameter real d1n1 = 2.64760, d1n2 = -0.162486, d1d1 = 3.19738, d1d2 = 3.92545;
    parameter real d2n1 = 0.0, d2n2 = 0.0, d2d1 = 0.103055, d2d2 = 0.0;
    parameter real vnw  = 7.96e-16  from [0:inf);
    parameter real vnfl = 3.38e-13 from [0:inf);
    parameter real inw  = 1.38e-24 from [0:inf);
    parameter real infl = 0.0     from [0:inf);
    parameter real idd  = 30.56e-6 from [0:inf);
    parameter real vib  = 0.6577;
    parameter real rib  = 117e3  from (0:inf);

    real ye1, ye2, ye3, yb1, yb2, yd1, yd2;

    // A section's output (1 + n1 x + n2 x^2) a = k u + (1 - k) a + (n1 - k d1) b, with
    // x^2 a = (u - a - d1 b)/d2 and k = n2/d2 its gain at high frequency (n1/d1 for a
    // first-order section, d2 = 0 and n2 = 0; a itself for an unused one)
    analog function real section_out;
        input u, a, b, n1, n2, d1, d2;
        real u, a, b, n1, n2, d1, d2, k;
        begin
            k = (d2 != 0) ? n2 / d2 : ((d1 != 0) ? n1 / d1 : 0);
            section_out = k * u + (1 - k) * a + (n1 - k * d1) * b;
        end
    endfunction

    analog begin
        // Rs, IN to CX, in two halves with their thermal noise; its body at the middle
        I(IN, RM)    <+ V(IN, RM) / (rs / 2) + white_noise(8 * `P_K * $temperature / rs, "rs_in");
        I(RM, CX)    <+ V(RM, CX) / (rs / 2) + white_noise(8 * `P_K * $temperature / rs, "rs_cx");
        I(RM, VSS)   <+ cbs * ddt(V(RM, VSS));
        // the emulated capacitor: I = s ceq E(s) V(CX), E = E1 E2 E3
        `SECTION(ea1, eb1, V(CX, VREF), e1d1, e1d2, we)
        ye1 = section_out(V(CX, VREF), V(ea1, VREF), V(eb1, VREF), e1n1, e1n2, e1d1, e1d2);
        `SECTION(ea2, eb2, ye1, e2d1, e2d2, we)
        ye2 = section_out(ye1, V(ea2, VREF), V(eb2, VREF), e2n1, e2n2, e2d1, e2d2);
        `SECTION(ea3, eb3, ye2, e3d1, e3d2, we)
        ye3 = section_out(ye2, V(ea3, VREF), V(eb3, VREF), e3n1, e3n2, e3d1, e3d2);
        I(CX, VREF)  <+ ceq * ddt(ye3);
        // its loss, the capacitance that does not fade, and the core's noise
        I(CX, VREF)  <+ gp * V(CX, VREF) + cpar * ddt(V(CX, VREF));
        I(CX, VREF)  <+ white_noise(inw, "core_white") + flicker_noise(infl, 1, "core_flicker");
        // the buffer: REF = B(s) V(CX) + vos, B = B1 B2
        `SECTION(ba1, bb1, V(CX, VREF), b1d1, b1d2, wb)
        yb1 = section_out(V(CX, VREF), V(ba1, VREF), V(bb1, VREF), b1n1, b1n2, b1d1, b1d2);
        `SECTION(ba2, bb2, yb1, b2d1, b2d2, wb)
        yb2 = section_out(yb1, V(ba2, VREF), V(bb2, VREF), b2n1, b2n2, b2d1, b2d2);
        V(REF, VREF) <+ yb2 + vos;
        // the output pole, RO with its thermal noise into CO and the driver's input
        I(REF, PO)   <+ V(REF, PO) / ro + white_noise(4 * `P_K * $temperature / ro, "ro");
        I(PO, VREF)  <+ (co + cdi) * ddt(V(PO, VREF));
        // the output driver: OUT = D(s) V(PO) + vosd, D = D1 D2, with its noise
        `SECTION(da1, db1, V(PO, VREF), d1d1, d1d2, wb)
        yd1 = section_out(V(PO, VREF), V(da1, VREF), V(db1, VREF), d1n1, d1n2, d1d1, d1d2);
        `SECTION(da2, db2, yd1, d2d1, d2d2, wb)
        yd2 = section_out(yd1, V(da2, VREF), V(db2, VREF), d2n1, d2n2, d2d1, d2d2);
        V(OUT, VREF) <+ yd2 + vosd + white_noise(vnw, "drv_white")
                        + flicker_noise(vnfl, 1, "drv_flicker");
        // supply and bias input
        I(VDD, VSS)  <+ idd;
        I(IBIAS, VSS) <+ (V(IBIAS, VSS) - vib) / rib;
    end
endmodule
