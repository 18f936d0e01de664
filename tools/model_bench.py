#!/usr/bin/env python3
"""Kuscap's model bench: the Verilog-A model's parameters fitted at one corner from short
runs of the transistors, then the model run in the same fixture and compared with them.

signoff runs it as the command bench `model` of signoff/kuscap.toml, once for each
corner, from the project's root, with $SIGNOFF_HEADER (the corner's models, temperature
and supply) and $SIGNOFF_NETLIST (the blocks: the extracted core and the schematic
leaves) set, and $SIGNOFF_DIR its run folder. By hand:
    SIGNOFF_HEADER=... SIGNOFF_NETLIST=... python3 tools/model_bench.py --run DIR

1. Transistors. transistors.sp: the chain of benches/fixture.spice (10 kOhm rppd source,
   VREF at mid-supply, 1 uA into IBIAS, 5 pF cap_cmim on OUT), the top level kuscap of
   spice/kuscap.spice with one 0 V ammeter added (VAM, between Rs and CX), and the
   operating-point guesses of benches/guesses.spice (as benches/chain.spice). (Two more
   ammeters, at the output pole, made the operating point fail at slow_cold: design
   note 25.)
     op:     offset (OUT - IN), the buffer's (REF - IN) and the output driver's
             (OUT - PO), the supply current less the bench's 1 uA, V(IBIAS);
             a second op at 1.1 uA gives the bias input's slope;
     ac:     0.1 Hz to 10 MHz, 50 points a decade (the model's own .ac grid): OUT over the
             source (the transistors' response H, which the model is judged by), and
             CX, I(VAM), REF, PO and the OTRA's output O (which set the model);
     noise:  OUT's noise density from 0.5 to 250 Hz and its integral, with each device's
             share (t_noise.raw, ASCII).
   outpole.sp: the kuscap_out cell alone (REF driven, PO on CO only): Z = V(REF)/I at 1 kHz.
   rsalone.sp: the kuscap_rs cell alone (IN driven, CX held): Z21 = V(IN)/I(CX) at 1 Hz and
   100 kHz.
2. Fit (each parameter's meaning is in model/kuscap.va's header, with the run that sets
   it): rs, cbs from rsalone.sp; ro, co from outpole.sp; gp at 1 Hz, ceq at 10 Hz, cpar
   at 3 MHz and r1 at 100 Hz from Y(CX) = I(VAM)/V(CX) and 1 - V(O)/V(CX); E's sections
   from the same two from 1 kHz to 3 MHz; B's from V(REF)/V(CX) and D's from
   V(OUT)/V(PO), 10 kHz to 3 MHz; cdi from V(REF)/V(PO) at 20 kHz; the offsets, idd and
   the bias input from the operating points; the noise: vnw, vnfl from the driver's
   devices' share of OUT's noise, inw, infl from three model .noise runs
   (S = S0 + inw B + infl C, least squares on the transistors' density, 0.5 to 250 Hz).
   A rational fit (numpy) is linear least squares (Sanathanan-Koerner, 20 iterations,
   its poles then mirrored into the left half plane) and then Levenberg-Marquardt on the
   log of the fitted quantity (at most 300 steps) with the denominator held as stable
   factors; its poles and zeros are grouped into the model's sections (complex pairs,
   then real roots in pairs, each section proper). None of these reads OUT over the
   source or the chain's -3 dB corner: the ceq that sets the model's corner is read at
   10 Hz, E's sections from 1 kHz up, so model_corner compares a prediction with the
   transistors. E, B and D are fitted over the band that model_ac_db judges, each to its
   own ratio; model_ac_db judges their product through Rs, the output pole and the
   fixture, against OUT over the source.
3. The model with these parameters (tools/model_run.py): its .ac in the same fixture, its
   -3 dB corner (tools/corner.py), and the 10 s synthetic ECG (tools/ecg.py, seed 1)
   against an ideal first-order filter at the model's own corner.
4. Compared: the model's OUT over the source against the transistors' at every point from
   0.5 Hz to 1 MHz; the model's corner against the transistors'; the model's ECG output
   against the same record through the transistors' own .ac (its spectrum, zero-padded to
   twice its length, times H, transformed back; the record's first value is the
   operating point both start from).

Prints, as `name = number`: corner_err_pct (model corner against the transistors', %),
ecg_err_pct (the model against the ideal filter), model_ac_db (the largest |20 log10
|H_model / H_transistors|| from 0.5 Hz to 1 MHz), model_ac_hz (where it is), model_phase_deg
(the largest |phase gap| there), ecg_vs_transistors_pct (rms of the model's ECG output
less the transistors' linear one, over the latter's rms, 0.2 to 10 s, means removed),
t_corner_hz, m_corner_hz, the fitted ceq_nf, gp_ns (signed), rf_kohm (the emulated
capacitor's series resistance, E's first-order term), r1_mohm, fade_khz and fade_q (E's
lowest pole pair), cpar_pf, rs_kohm, cbs_pf, ro_mohm, co_pf, cdi_pf, offset_mv,
drv_offset_mv (vosd), idd_ua, vib_v, rib_kohm, inw_fa (white noise current, fA/rtHz),
infl_fa (flicker noise current at 1 Hz, fA/rtHz), vnw_nv (the driver's white noise
voltage, nV/rtHz), vnfl_nv (its flicker noise voltage at 1 Hz, nV/rtHz), drv_noise_uv (the
driver's devices' share of the transistors' OUT noise, 0.5 to 250 Hz), noise_uv (the
transistors' OUT noise, 0.5 to 250 Hz) and model_noise_uv (the fitted model's). Writes
the parameters to params.txt in the run folder, with each section's poles and zeros.
Exits non-zero, with a message and no figures of the failed step, when any simulation,
read, measure or fit fails.
"""
import argparse
import math
import os
import re
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import corner  # noqa: E402
import ecg  # noqa: E402
import model_run  # noqa: E402
import noise_top  # noqa: E402
from model_run import RunError  # noqa: E402

GUESSES = os.path.join(ROOT, "benches", "guesses.spice")
FIXTURE = os.path.join(ROOT, "benches", "fixture.spice")
TOP = os.path.join(ROOT, "spice", "kuscap.spice")
BIAS_A = 1e-6      # the bench's bias current (benches/fixture.spice)
R_SRC = 10e3       # the fixture's source resistor, for the fit's weights only
NOISE_PTS = 40     # points a decade of the .noise runs, as the noise bench (transistors and model alike)
DRV = ".xdrv."     # the output driver's devices in the noise record (xdut.xdrv of kuscap_am)
W_E = 2 * math.pi * 1e5     # E's sections: x = s / W_E (model/kuscap.va, we)
W_B = 2 * math.pi * 1e6     # B's and D's: x = s / W_B (wb)
FIT_E = (1e3, 3e6)          # band of E's fit, Hz
FIT_BD = (1e4, 3e6)         # band of B's and D's fits, Hz
BAND = (0.5, 1e6)           # band of model_ac_db and model_phase_deg, Hz
ECG_SEED, ECG_S, ECG_RATE, ECG_SKIP = 1, 10.0, 5000.0, 0.2   # as tools/model_run.py's run


def _read(path):
    try:
        with open(path) as f:
            return f.read()
    except OSError as e:
        raise RunError("%s: %s" % (path, e.strerror))


def top_with_ammeters():
    """spice/kuscap.spice's subcircuit kuscap as kuscap_am, with VAM added."""
    text = _read(TOP)
    m = re.search(r"^\.subckt kuscap .*?^\.ends kuscap\b", text, re.M | re.S | re.I)
    if not m:
        raise RunError("%s: no subcircuit kuscap" % TOP)
    lines, n_rs = [], 0
    for line in m.group(0).splitlines():
        s = line.split()
        if s and s[0].lower() == ".subckt":
            lines.append(".subckt kuscap_am " + " ".join(s[2:]))
        elif s and s[0].lower() == ".ends":
            lines.append(".ends kuscap_am")
        elif s and s[-1].lower() == "kuscap_rs":       # xrs IN CX VSS kuscap_rs
            lines.append("%s %s CXA %s %s" % (s[0], s[1], s[3], s[4]))
            lines.append("vam CXA %s dc 0" % s[2])
            n_rs += 1
        else:
            lines.append(line)
    if n_rs != 1:
        raise RunError("%s: kuscap has not one kuscap_rs" % TOP)
    return lines


def transistor_fixture():
    """benches/fixture.spice around kuscap_am, with benches/guesses.spice."""
    out, n_dut = [], 0
    for line in _read(FIXTURE).splitlines():
        s = line.split()
        if len(s) >= 2 and s[0].lower() == ".include":
            continue                                    # the cells come from signoff
        if s and s[0].lower() == "xdut" and s[-1].lower() == "kuscap":
            out.append(" ".join(s[:-1]) + " kuscap_am")
            n_dut += 1
        else:
            out.append(line)
    if n_dut != 1:
        raise RunError("%s: expected one xdut ... kuscap line" % FIXTURE)
    for line in _read(GUESSES).splitlines():
        s = line.split()
        if s and s[0].lower() == ".include":
            continue
        out.append(line)
    return out


def run_transistors(run, header, netlist):
    deck = [
        "* Kuscap model bench: the transistors at this corner (op, ac, noise)",
        "* Generated by tools/model_bench.py; do not edit.",
        ".include %s" % header,
        ".include %s" % netlist,
    ] + top_with_ammeters() + transistor_fixture() + [
        "vdd vdd 0 {vdd}",
        "vsrc src 0 dc {vdd/2} ac 1",
        ".control",
        "set num_threads=1",
        "op",
        "let m_off = (v(out) - v(in)) * 1000",
        "let m_idd = -i(vdd)",
        "let m_vib = v(ibias)",
        "let m_bo = (v(xdut.ref) - v(in)) * 1000",
        "let m_do = (v(out) - v(xdut.po)) * 1000",
        "echo \"op_offset_mv = $&m_off\"",
        "echo \"op_buf_offset_mv = $&m_bo\"",
        "echo \"op_drv_offset_mv = $&m_do\"",
        "echo \"op_idd_a = $&m_idd\"",
        "echo \"op_vib1_v = $&m_vib\"",
        "set wr_vecnames",
        "set wr_singlescale",
        "option numdgt=12",
        "ac dec 50 0.1 1e7",
        "wrdata t_ac.txt v(out) v(cx) i(v.xdut.vam) v(xdut.ref) v(xdut.po) v(xdut.o)",
        "noise v(out) vsrc dec %d 0.5 250 1" % NOISE_PTS,
        "setplot noise1",
        "wrdata t_noise.txt onoise_spectrum",
        "set filetype=ascii",
        "write t_noise.raw",
        "setplot noise2",
        "let m_nt = onoise_total * 1e6",
        "echo \"noise_total_uv = $&m_nt\"",
        "alter ibias dc = %g" % (1.1 * BIAS_A),
        "op",
        "let m_vib2 = v(ibias)",
        "echo \"op_vib2_v = $&m_vib2\"",
        ".endc",
        ".end",
    ]
    with open(os.path.join(run, "transistors.sp"), "w") as f:
        f.write("\n".join(deck) + "\n")
    out = model_run._ngspice(run, "transistors.sp", "transistors.log")
    fig = {k: model_run._figure(out, k, "transistors.log") for k in
           ("op_offset_mv", "op_buf_offset_mv", "op_drv_offset_mv", "op_idd_a", "op_vib1_v",
            "op_vib2_v", "noise_total_uv")}
    return fig


def run_outpole(run, header, netlist):
    """The kuscap_out cell alone: ro and co from Z = V(REF)/I at 1 kHz."""
    deck = [
        "* Kuscap model bench: the output pole kuscap_out alone at this corner",
        "* Generated by tools/model_bench.py; do not edit.",
        ".include %s" % header,
        ".include %s" % netlist,
        "xout ref po vref 0 kuscap_out",
        "vref vref 0 {vdd/2}",
        "vin ref 0 dc {vdd/2} ac 1",
        ".control",
        "set num_threads=1",
        "ac lin 1 1e3 1e3",
        "let m_z = -v(ref) / i(vin)",
        "let m_zr = real(m_z)",
        "let m_zi = imag(m_z)",
        "echo \"z_re = $&m_zr\"",
        "echo \"z_im = $&m_zi\"",
        ".endc",
        ".end",
    ]
    with open(os.path.join(run, "outpole.sp"), "w") as f:
        f.write("\n".join(deck) + "\n")
    out = model_run._ngspice(run, "outpole.sp", "outpole.log")
    zr = model_run._figure(out, "z_re", "outpole.log")
    zi = model_run._figure(out, "z_im", "outpole.log")
    if not (zr > 0 and zi < 0):
        raise RunError("outpole: Z = %g%+gj is not a resistor in series with a capacitor" % (zr, zi))
    return zr, -1 / (2 * math.pi * 1e3 * zi)


def run_rsalone(run, header, netlist):
    """The kuscap_rs cell alone: rs and its body capacitance from Z21 = V(IN)/I(CX)."""
    deck = [
        "* Kuscap model bench: the series resistor kuscap_rs alone at this corner",
        "* Generated by tools/model_bench.py; do not edit.",
        ".include %s" % header,
        ".include %s" % netlist,
        "xrs in cx 0 kuscap_rs",
        "vin in 0 dc {vdd/2} ac 1",
        "vcx cx 0 dc {vdd/2}",
        ".control",
        "set num_threads=1",
    ]
    for tag, f in (("1hz", 1.0), ("100khz", 1e5)):
        deck += ["ac lin 1 %g %g" % (f, f), "let m_z = 1 / i(vcx)", "let m_zr = real(m_z)",
                 "let m_zi = imag(m_z)", "echo \"z_%s_re = $&m_zr\"" % tag,
                 "echo \"z_%s_im = $&m_zi\"" % tag]
    deck += [".endc", ".end"]
    with open(os.path.join(run, "rsalone.sp"), "w") as f:
        f.write("\n".join(deck) + "\n")
    out = model_run._ngspice(run, "rsalone.sp", "rsalone.log")
    z = {k: complex(model_run._figure(out, "z_%s_re" % k, "rsalone.log"),
                    model_run._figure(out, "z_%s_im" % k, "rsalone.log")) for k in ("1hz", "100khz")}
    rs = z["1hz"].real
    if not (rs > 0 and z["100khz"].imag >= 0):
        raise RunError("rsalone: Z21 = %s at 1 Hz, %s at 100 kHz is not a resistor with a body"
                       % (z["1hz"], z["100khz"]))
    return rs, 4 * z["100khz"].imag / (2 * math.pi * 1e5 * rs * rs)


def _vec(path, node):
    freqs, vals, in_db = corner.read_record(path, node)
    if in_db:
        raise RunError("%s: %s was written in dB, a complex vector was expected" % (path, node))
    return np.array(freqs), np.array(vals, dtype=complex)


def _at(f, v, fx):
    """v at frequency fx, linear between the two points around it."""
    if not f[0] <= fx <= f[-1]:
        raise RunError("frequency %g Hz is outside the record (%g to %g Hz)" % (fx, f[0], f[-1]))
    return np.interp(fx, f, v.real) + 1j * np.interp(fx, f, v.imag)


def _poly(coef, x):
    """1 + coef[0] x + coef[1] x^2 + ..."""
    return np.polyval(np.r_[coef[::-1], 1.0], x)


def _sk(x, target, nn, nd):
    """Sanathanan-Koerner: target ~ (1 + b1 x + .. + b_nn x^nn) / (1 + a1 x + .. + a_nd x^nd)
    in relative error, linear least squares reweighted by the last denominator, 20
    iterations; returns (b, a)."""
    den = np.ones_like(x)
    for _ in range(20):
        w = 1 / np.abs(den * target)
        m = np.column_stack([x ** k for k in range(1, nn + 1)]
                            + [-target * x ** k for k in range(1, nd + 1)]) * w[:, None]
        r = (target - 1) * w
        p = np.linalg.lstsq(np.vstack([m.real, m.imag]), np.r_[r.real, r.imag], rcond=None)[0]
        den = _poly(p[nn:], x)
    return p[:nn], p[nn:]


def _lm(res, p, what, steps=300):
    """Levenberg-Marquardt on the residual vector res(p), at most `steps` steps."""
    r = res(p)
    cost, lam = r @ r, 1e-3
    if not np.isfinite(cost):
        raise RunError("%s: the starting point gives no finite residual" % what)
    for _ in range(steps):
        h = 1e-7 * np.maximum(np.abs(p), 1e-12)
        jac = np.column_stack([(res(p + h[i] * np.eye(len(p))[i]) - r) / h[i] for i in range(len(p))])
        a, g = jac.T @ jac, jac.T @ r
        while True:
            dp = np.linalg.solve(a + lam * np.diag(np.diag(a) + 1e-30), -g)
            rn = res(p + dp)
            cn = rn @ rn
            if np.isfinite(cn) and cn < cost:
                break
            lam *= 4
            if lam > 1e12:
                return p
        done = cost - cn < 1e-12 * cost
        p, r, cost, lam = p + dp, rn, cn, lam / 3
        if done:
            break
    return p


def _factors(roots):
    """The polynomial prod (1 - x/root) as factors (c1, c2), 1 + c1 x + c2 x^2: complex
    pairs, then real roots two by two, and one first-order factor (c2 = 0) for an odd
    count of real roots; in order of frequency."""
    pairs = [z for z in roots if z.imag > 1e-9 * abs(z)]
    reals = sorted(z.real for z in roots if abs(z.imag) <= 1e-9 * abs(z))
    out = [(-2 * z.real / abs(z) ** 2, 1 / abs(z) ** 2) for z in pairs]
    out += [(-(1 / a + 1 / b), 1 / (a * b)) for a, b in zip(reals[0::2], reals[1::2])]
    if len(reals) % 2:
        out.append((-1 / reals[-1], 0.0))
    return sorted(out, key=lambda c: 1 / math.sqrt(abs(c[1])) if c[1] else 1 / abs(c[0]))


class Rational:
    """H(x) = (1 + b1 x + .. + b_nn x^nn) / prod (1 + c1 x + c2 x^2), the denominator's
    factors held stable (c1, c2 > 0: the fit's parameters are their logs), fitted by
    Levenberg-Marquardt on res(H) from a Sanathanan-Koerner start on `start`, whose
    poles are mirrored into the left half plane first. tie(a_lead), if given, sets the
    numerator's leading coefficient from the denominator's (E's, for R1's feed-through)."""

    def __init__(self, what, x, start, nn, nd, res, tie=None):
        self.nn, self.tie = nn, tie
        b, a = _sk(x, start, nn, nd)
        roots = np.roots(np.r_[a[::-1], 1.0])
        roots = np.where(roots.real > 0, -roots.conj(), roots)
        den = _factors(roots)
        self.kinds = [c2 > 0 for _, c2 in den]
        q0 = np.r_[b[:nn - (tie is not None)], np.log([c for f in den for c in (f if f[1] else f[:1])])]
        q = _lm(lambda q: res(self.at(q, x)), q0, what)
        self.num, self.den = self.unpack(q)

    def unpack(self, q):
        n = self.nn - (self.tie is not None)
        den, k = [], n
        for quad in self.kinds:
            den.append((math.exp(q[k]), math.exp(q[k + 1])) if quad else (math.exp(q[k]), 0.0))
            k += 2 if quad else 1
        num = list(q[:n])
        if self.tie is not None:
            lead = np.prod([c2 if c2 else c1 for c1, c2 in den])
            num.append(self.tie(lead))
        return np.array(num), den

    def at(self, q, x):
        num, den = self.unpack(q)
        return _poly(num, x) / np.prod([1 + c1 * x + c2 * x * x for c1, c2 in den], axis=0)

    def sections(self, name, count):
        """The model's `count` sections {name1n1: .., name1d2: ..}: the numerator's
        second-order factors with the denominator's in order of frequency, then the rest,
        so that every section is proper."""
        def near(c):            # a first-order factor whose root lies beyond 1e6 w0 is 1
            return c[1] or abs(c[0]) > 1e-6
        num = [c for c in _factors(np.roots(np.r_[self.num[::-1], 1.0])) if near(c)]
        den = sorted((c for c in self.den if near(c)),
                     key=lambda c: 1 / math.sqrt(c[1]) if c[1] else 1 / c[0])
        dq = [c for c in den if c[1]] + [c for c in den if not c[1]]
        nq = [c for c in num if c[1]] + [c for c in num if not c[1]]
        if len(dq) > count or len(nq) > len(dq):
            raise RunError("the fit of %s does not make %d proper sections" % (name, count))
        nq += [(0.0, 0.0)] * (count - len(nq))
        dq += [(0.0, 0.0)] * (count - len(dq))
        out = {}
        for k, ((n1, n2), (d1, d2)) in enumerate(zip(nq, dq), 1):
            if n2 and not d2:
                raise RunError("the fit of %s: section %d is not proper" % (name, k))
            out.update({"%s%dn1" % (name, k): n1, "%s%dn2" % (name, k): n2,
                        "%s%dd1" % (name, k): d1, "%s%dd2" % (name, k): d2})
        return out


def _logres(model, data, w=1.0):
    r = np.log(model / data) * w
    return np.r_[r.real, r.imag]


def fit(run, fig):
    ac = os.path.join(run, "t_ac.txt")
    f, out = _vec(ac, "v(out)")
    v = {n: _vec(ac, n)[1] for n in ("v(cx)", "i(v.xdut.vam)", "v(xdut.ref)", "v(xdut.po)",
                                      "v(xdut.o)")}
    s = 2j * math.pi * f
    y = v["i(v.xdut.vam)"] / v["v(cx)"]          # Y(CX)
    dr1 = 1 - v["v(xdut.o)"] / v["v(cx)"]          # (V(CX) - V(O)) / V(CX)
    p = {"rs": fig["rs"], "cbs": fig["cbs"], "ro": fig["ro"], "co": fig["co"]}
    p["gp"] = _at(f, y, 1.0).real
    r1 = (_at(f, dr1, 100.0) / _at(f, y, 100.0)).real
    w3 = 2 * math.pi * 3e6
    p["cpar"] = (_at(f, y, 3e6) - _at(f, dr1, 3e6) / r1).imag / w3
    p["ceq"] = (_at(f, y, 10.0) / (2j * math.pi * 10.0)).real - p["cpar"]
    for k in ("rs", "ceq", "ro"):
        if not p[k] > 0 or not math.isfinite(p[k]):
            raise RunError("fit: %s = %g is not a positive finite value" % (k, p[k]))
    if not (r1 > 0 and p["cpar"] >= 0 and p["co"] >= 0):
        raise RunError("fit: r1 = %g, cpar = %g, co = %g: not a resistor and capacitors"
                       % (r1, p["cpar"], p["co"]))
    # E: s ceq E(s) = (1 - V(O)/V(CX)) / r1, five zeros and six poles, its leading
    # coefficient tied so that s ceq E(s) -> 1/r1 (R1's feed-through); the log of Y(CX)
    # weighted by how much each point moves V(CX) in the fixture
    sel = (f >= FIT_E[0]) & (f <= FIT_E[1])
    x, ys, ss = s[sel] / W_E, y[sel], s[sel]
    tau = r1 * p["ceq"] * W_E
    wgt = np.abs((p["rs"] + R_SRC) * ys / (1 + (p["rs"] + R_SRC) * ys))
    e = Rational("E", x, dr1[sel] / (x * tau), 5, 6,
                 lambda h: _logres(p["gp"] + ss * (p["cpar"] + p["ceq"] * h), ys, wgt),
                 tie=lambda lead: lead / tau)
    p.update(e.sections("e", 3))
    # B and D, the buffer's and the driver's closed-loop responses
    sel = (f >= FIT_BD[0]) & (f <= FIT_BD[1])
    x = s[sel] / W_B
    for name, data in (("b", v["v(xdut.ref)"] / v["v(cx)"]), ("d", out / v["v(xdut.po)"])):
        d = data[sel]
        p.update(Rational(name.upper(), x, d, 2, 3, lambda h: _logres(h, d)).sections(name, 2))
    w = 2 * math.pi * 2e4
    p["cdi"] = (_at(f, v["v(xdut.ref)"] / v["v(xdut.po)"], 2e4) - 1).imag / (w * p["ro"]) - p["co"]
    p["vos"] = fig["op_buf_offset_mv"] / 1000
    p["vosd"] = fig["op_drv_offset_mv"] / 1000
    p["idd"] = fig["op_idd_a"] - BIAS_A
    p["rib"] = (fig["op_vib2_v"] - fig["op_vib1_v"]) / (0.1 * BIAS_A)
    p["vib"] = fig["op_vib1_v"] - p["rib"] * BIAS_A
    if not p["rib"] > 0:
        raise RunError("fit: rib = %g is not a positive value" % p["rib"])
    # E(s) = 1 + (b1 - a1) x + ..., a1 the sum of the denominator's c1: Z = 1/(s ceq E)
    # has the real part rf = (a1 - b1)/(we ceq) at low frequency; the fade is E's lowest
    # pole pair (E's six poles are three second-order factors)
    a1 = sum(c1 for c1, _ in e.den)
    c1, c2 = min((c for c in e.den if c[1]), key=lambda c: 1 / math.sqrt(c[1]))
    extra = {"r1": r1, "rf": (a1 - e.num[0]) / (W_E * p["ceq"]),
             "fade_hz": W_E / (2 * math.pi * math.sqrt(c2)), "fade_q": math.sqrt(c2) / c1}
    return f, out, p, extra


def _noise_density(path):
    """frequency and onoise_spectrum (V/rtHz) from a wrdata file written with wr_vecnames."""
    lines = [l.split() for l in _read(path).splitlines() if l.strip()]
    if not lines or [x.lower() for x in lines[0]] != ["frequency", "onoise_spectrum"]:
        raise RunError("%s: not a noise record (frequency, onoise_spectrum)" % path)
    f, s = [], []
    for i, row in enumerate(lines[1:], 2):
        if len(row) != 2:
            raise RunError("%s: line %d has %d columns, not 2" % (path, i, len(row)))
        try:
            a, b = float(row[0]), float(row[1])
        except ValueError:
            raise RunError("%s: line %d is not two numbers" % (path, i)) from None
        if not (math.isfinite(a) and math.isfinite(b)):
            raise RunError("%s: line %d is not finite" % (path, i))
        f.append(a)
        s.append(abs(b))
    if len(f) < 5:
        raise RunError("%s: %d points, too few for the noise fit" % (path, len(f)))
    return f, s


def fit_two(rows, what):
    """Least squares of y = a x1 + b x2 over rows (x1, x2, y), with a and b at least 0:
    a negative part is floored at 0 and the other refitted alone (a white and a flicker
    part of a noise density)."""
    s11 = sum(r[0] * r[0] for r in rows)
    s22 = sum(r[1] * r[1] for r in rows)
    s12 = sum(r[0] * r[1] for r in rows)
    s1y = sum(r[0] * r[2] for r in rows)
    s2y = sum(r[1] * r[2] for r in rows)
    det = s11 * s22 - s12 * s12
    if not det > 0:
        raise RunError("%s: the white and flicker parts can't be told apart" % what)
    a = (s1y * s22 - s2y * s12) / det
    b = (s2y * s11 - s1y * s12) / det
    if a < 0:
        return 0.0, max(s2y / s22, 0.0)
    if b < 0:
        return max(s1y / s11, 0.0), 0.0
    return a, b


def fit_drv_noise(run):
    """vnw, vnfl and the driver's integrated share (uV) from the chain's per-device noise."""
    path = os.path.join(run, "t_noise.raw")
    try:
        names, data = noise_top.read_ascii_raw(path)
        devs = [d for d in noise_top.top_devices(names) if DRV in d]
    except (OSError, ValueError) as e:
        raise RunError("%s: %s" % (path, e)) from None
    if not devs:
        raise RunError("%s: no device of the output driver (%s) in the noise record" % (path, DRV))
    freq = data[names[0]]
    sd = [sum(data["onoise_" + d][k] ** 2 for d in devs) for k in range(len(freq))]
    # S = vnw + vnfl / f in relative error, weighted by the band each point stands for
    rows = []
    for fr, t in zip(freq, sd):
        if not (fr > 0 and t > 0):
            raise RunError("%s: the driver's noise density is not positive at %g Hz" % (path, fr))
        wgt = math.sqrt(fr) / t
        rows.append((wgt, wgt / fr, t * wgt))
    vw, vf = fit_two(rows, "driver noise fit")
    share = noise_top.integrate(freq, [math.sqrt(t) for t in sd]) * 1e6
    return vw, vf, share


def model_noise(run, header, params, osdi, tag):
    """The model's OUT noise density (V/rtHz) and its 0.5 to 250 Hz integral (uV)."""
    deck = model_run._deck_head("Kuscap model bench: the model's .noise (%s)" % tag, header, osdi)
    deck += model_run.fixture_lines(params)
    deck += [
        "vdd vdd 0 {vdd}",
        "vsrc src 0 dc {vdd/2} ac 1",
        ".control",
        "set num_threads=1",
        "set wr_vecnames",
        "option numdgt=12",
        "noise v(out) vsrc dec %d 0.5 250" % NOISE_PTS,
        "setplot noise1",
        "wrdata m_noise_%s.txt onoise_spectrum" % tag,
        "setplot noise2",
        "let m_nt = onoise_total * 1e6",
        "echo \"noise_total_uv = $&m_nt\"",
        ".endc",
        ".end",
    ]
    name = "m_noise_%s.sp" % tag
    with open(os.path.join(run, name), "w") as f:
        f.write("\n".join(deck) + "\n")
    out = model_run._ngspice(run, name, "m_noise_%s.log" % tag)
    total = model_run._figure(out, "noise_total_uv", name)
    f, s = _noise_density(os.path.join(run, "m_noise_%s.txt" % tag))
    return f, s, total


def fit_noise(run, header, params, osdi):
    ft, st = _noise_density(os.path.join(run, "t_noise.txt"))
    base = dict(params, inw=0.0, infl=0.0)
    f0, s0, _ = model_noise(run, header, base, osdi, "base")
    _, s1, _ = model_noise(run, header, dict(base, inw=1e-24), osdi, "white")
    _, s2, _ = model_noise(run, header, dict(base, infl=1e-24), osdi, "flicker")
    if len(f0) != len(ft) or any(abs(a - b) > 1e-6 * b for a, b in zip(f0, ft)):
        raise RunError("the model's and the transistors' noise runs have different frequencies")
    # power densities, linear in inw and infl (unit 1e-24 A^2/Hz)
    rows = []
    for fr, t, a0, a1, a2 in zip(ft, st, s0, s1, s2):
        if t <= 0:
            raise RunError("the transistors' noise density is not positive")
        # relative error, weighted by the band each point stands for (log spacing: f)
        wgt = math.sqrt(fr) / (t * t)
        rows.append(((a1 * a1 - a0 * a0) * wgt, (a2 * a2 - a0 * a0) * wgt,
                     (t * t - a0 * a0) * wgt))
    kw, kf = fit_two(rows, "noise fit")
    return kw * 1e-24, kf * 1e-24


def compare_ac(f, t_out, model_dir):
    """The model's OUT over the source against the transistors', 0.5 Hz to 1 MHz:
    (largest |dB gap|, where, largest |phase gap| in degrees)."""
    fm, m_out = _vec(os.path.join(model_dir, "ac_out.txt"), "v(out)")
    if len(fm) != len(f) or np.any(np.abs(fm / f - 1) > 1e-6):
        raise RunError("the model's and the transistors' .ac have different frequencies")
    sel = (f >= BAND[0]) & (f <= BAND[1])
    gap = m_out[sel] / t_out[sel]
    db = np.abs(20 * np.log10(np.abs(gap)))
    k = int(np.argmax(db))
    return float(db[k]), float(f[sel][k]), float(np.max(np.abs(np.degrees(np.angle(gap)))))


def ecg_vs_transistors(f, t_out, model_dir):
    """rms of the model's ECG output less the same record through the transistors' .ac,
    over the latter's rms, from ECG_SKIP to the end, means removed (%)."""
    times, volts, _ = ecg.record(ECG_S, ECG_RATE, ECG_SEED)
    x = np.array(volts)
    n = len(x)
    size = 1 << int(math.ceil(math.log2(2 * n)))       # zero-padded: no wrap into the record
    fk = np.fft.rfftfreq(size, 1.0 / ECG_RATE)
    if fk[-1] > f[-1]:
        raise RunError("the transistors' .ac stops below the record's %g Hz" % fk[-1])
    fl = np.r_[0.0, f]                                  # DC: the lowest point's gain
    h = np.interp(fk, fl, np.r_[t_out[0].real, t_out.real]) \
        + 1j * np.interp(fk, fl, np.r_[0.0, t_out.imag])
    lin = np.fft.irfft(np.fft.rfft(x - x[0], size) * h, size)[:n]
    path = os.path.join(model_dir, "ecg_wave.txt")
    try:
        wave = np.loadtxt(path, skiprows=1)
    except (OSError, ValueError) as e:
        raise RunError("%s: %s" % (path, e)) from None
    if wave.ndim != 2 or wave.shape[1] != 4 or wave[-1, 0] < times[-1] * (1 - 1e-9):
        raise RunError("%s: not the record's time, src, out and ideal to its end" % path)
    mod = np.interp(times, wave[:, 0], wave[:, 2])
    sel = np.array(times) >= ECG_SKIP
    ref = lin[sel] - lin[sel].mean()
    err = (mod[sel] - mod[sel].mean()) - ref
    return 100 * math.sqrt(np.mean(err ** 2) / np.mean(ref ** 2))


def _describe(c1, c2, w0):
    """A factor 1 + c1 x + c2 x^2 (x = s/w0): a pair as its frequency and Q (Q < 0 in the
    right half plane), real roots as s/(2 pi) (positive in the right half plane)."""
    if c2 > 0 and c1 * c1 < 4 * c2:
        return "pair %.4g Hz Q %.3g" % (w0 / (2 * math.pi * math.sqrt(c2)), math.sqrt(c2) / c1)
    if c2 or c1:
        roots = np.roots([c2, c1, 1.0]) if c2 else [-1 / c1]
        return "s/2pi = " + ", ".join("%.4g Hz" % (z.real * w0 / (2 * math.pi)) for z in roots)
    return "none"


def write_params(run, p, extra):
    with open(os.path.join(run, "params.txt"), "w") as f:
        f.write("# Kuscap model parameters fitted by tools/model_bench.py at this corner\n")
        f.write("# r1 = %.6g Ohm (the R1 path at 100 Hz; s ceq E(s) -> 1/r1)\n" % extra["r1"])
        f.write("# sections' zeros and poles (a pair: frequency and Q, Q < 0 in the right half "
                "plane; real: s/2pi)\n")
        for name, w0 in (("e", W_E), ("b", W_B), ("d", W_B)):
            k = 1
            while "%s%dd1" % (name, k) in p:
                g = lambda c: p["%s%d%s" % (name, k, c)]
                f.write("# %s%d: zeros %s; poles %s\n" % (name, k, _describe(g("n1"), g("n2"), w0),
                                                        _describe(g("d1"), g("d2"), w0)))
                k += 1
        for k in sorted(p):
            f.write("%s = %.10g\n" % (k, p[k]))


def main(argv=None):
    ap = argparse.ArgumentParser(description="Kuscap's model bench (signoff command bench)")
    ap.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    ap.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    ap.add_argument("--run", default=os.environ.get("SIGNOFF_DIR"))
    ap.add_argument("--osdi", default=model_run.OSDI)
    a = ap.parse_args(argv)
    try:
        for k in ("header", "netlist", "run"):
            if not getattr(a, k):
                raise RunError("no --%s given and its SIGNOFF_ variable is not set" % k)
        run = os.path.abspath(a.run)
        header = os.path.abspath(a.header)
        netlist = os.path.abspath(a.netlist)
        osdi = os.path.abspath(a.osdi)
        for path in (header, netlist):
            if not os.path.isfile(path):
                raise RunError("%s not found" % path)
        model_run._prepare(run, osdi)
        fig = run_transistors(run, header, netlist)
        fig["ro"], fig["co"] = run_outpole(run, header, netlist)
        fig["rs"], fig["cbs"] = run_rsalone(run, header, netlist)
        f, t_out, p, extra = fit(run, fig)
        t_fc = corner.corner_hz(list(f), corner.to_db(list(t_out)), 0.0)
        p["vnw"], p["vnfl"], drv_noise = fit_drv_noise(run)
        p["inw"], p["infl"] = fit_noise(run, header, p, osdi)
        bad = sorted(k for k, x in list(p.items()) + list(extra.items()) if not math.isfinite(x))
        if bad:
            raise RunError("fit: %s not finite" % ", ".join(bad))
        write_params(run, p, extra)
        _, _, m_noise = model_noise(run, header, p, osdi, "fitted")
        model_dir = os.path.join(run, "model")
        res = model_run.run(model_dir, header, p, osdi=osdi, seed=ECG_SEED, seconds=ECG_S,
                            skip=ECG_SKIP)
        ac_db, ac_hz, ac_deg = compare_ac(f, t_out, model_dir)
        ecg_pct = ecg_vs_transistors(f, t_out, model_dir)
        if not all(math.isfinite(x) for x in (ac_db, ac_deg, ecg_pct)):
            raise RunError("the comparison with the transistors gave no finite figure")
    except (RunError, corner.CornerError, ValueError, np.linalg.LinAlgError) as e:
        print("ERROR: model bench: %s" % e, file=sys.stderr)
        print("ERROR: model bench: %s" % e)
        return 1
    m_fc = res["corner_hz"]
    out = [
        ("corner_err_pct", 100 * (m_fc - t_fc) / t_fc),
        ("ecg_err_pct", res["ecg_err_pct"]),
        ("model_ac_db", ac_db),
        ("model_ac_hz", ac_hz),
        ("model_phase_deg", ac_deg),
        ("ecg_vs_transistors_pct", ecg_pct),
        ("t_corner_hz", t_fc),
        ("m_corner_hz", m_fc),
        ("ceq_nf", p["ceq"] * 1e9),
        ("gp_ns", p["gp"] * 1e9),
        ("rf_kohm", extra["rf"] / 1e3),
        ("r1_mohm", extra["r1"] / 1e6),
        ("fade_khz", extra["fade_hz"] / 1e3),
        ("fade_q", extra["fade_q"]),
        ("cpar_pf", p["cpar"] * 1e12),
        ("rs_kohm", p["rs"] / 1e3),
        ("cbs_pf", p["cbs"] * 1e12),
        ("ro_mohm", p["ro"] / 1e6),
        ("co_pf", p["co"] * 1e12),
        ("cdi_pf", p["cdi"] * 1e12),
        ("offset_mv", fig["op_offset_mv"]),
        ("drv_offset_mv", fig["op_drv_offset_mv"]),
        ("idd_ua", p["idd"] * 1e6),
        ("vib_v", p["vib"]),
        ("rib_kohm", p["rib"] / 1e3),
        ("inw_fa", math.sqrt(p["inw"]) * 1e15),
        ("infl_fa", math.sqrt(p["infl"]) * 1e15),
        ("vnw_nv", math.sqrt(p["vnw"]) * 1e9),
        ("vnfl_nv", math.sqrt(p["vnfl"]) * 1e9),
        ("drv_noise_uv", drv_noise),
        ("noise_uv", fig["noise_total_uv"]),
        ("model_noise_uv", m_noise),
    ]
    for k, v in out:
        print("%s = %.6g" % (k, v))
    return 0


if __name__ == "__main__":
    sys.exit(main())
