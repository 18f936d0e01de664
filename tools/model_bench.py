#!/usr/bin/env python3
"""Kuscap's model bench: the Verilog-A model's parameters fitted at one corner from short
runs of the transistors, then the model run in the same fixture and compared.

signoff runs it as the command bench `model` of signoff/kuscap.toml, once for each
corner, from the project's root, with $SIGNOFF_HEADER (the corner's models, temperature
and supply) and $SIGNOFF_NETLIST (the blocks: the extracted core and the schematic
leaves) set, and $SIGNOFF_DIR its run folder. By hand:
    SIGNOFF_HEADER=... SIGNOFF_NETLIST=... python3 tools/model_bench.py --run DIR

1. Transistors (one ngspice deck, transistors.sp): the chain of benches/fixture.spice
   (10 kOhm rppd source, VREF at mid-supply, 1 uA into IBIAS, 5 pF cap_cmim on OUT), the
   top level kuscap of spice/kuscap.spice with one 0 V ammeter added (VAM, between Rs
   and CX), and the operating-point guesses of benches/guesses.spice (as benches/chain.spice). (Two more ammeters,
   at the output pole, made the operating point fail at slow_cold: the output pole is
   measured alone, in outpole.sp.)
     op:     offset (OUT - IN), the buffer's (REF - IN) and the output driver's
             (OUT - PO), the supply current less the bench's 1 uA, V(IBIAS);
             a second op at 1.1 uA gives the bias input's slope;
     ac:     OUT over the source from 1 Hz to 10 MHz (its -3 dB corner, read by
             tools/corner.py, is the transistors' corner), and Y(CX) = I(VAM)/V(CX);
     noise:  OUT's noise density from 0.5 to 250 Hz and its integral, with each device's
             share (t_noise.raw, ASCII).
2. Fit (continuous-time model, model/kuscap.va; each parameter's meaning is there):
     rs   = Re (V(IN) - V(CX)) / I(VAM) at 1 Hz
     gp   = Re Y(CX) at 1 Hz (floored at 0, the model's range; the raw value is printed)
     ceq, rf from Y(CX) at the transistors' own corner fc: Z = 1/(Y - gp - j w cpar) =
          rf + 1/(j w ceq), so ceq = -1/(w Im Z) and rf = Re Z (floored at 1 Ohm)
     cpar stays at the model's default (50 fF): it is not fitted
     ro, co from the kuscap_out cell alone (outpole.sp: REF driven, PO on CO only, VREF
          and VSS held): Z = V(REF) / I = ro + 1/(j w co) at 1 kHz
     vos  = V(REF) - V(IN), the buffer's, and vosd = V(OUT) - V(PO), the output
          driver's, at the operating point
     vnw, vnfl: least squares of S(f) = vnw + vnfl / f to the power density that the
          output driver's devices (kuscap_drv, xdrv) give OUT in the chain's .noise, in
          relative error, each point weighted by the band it stands for (floored at 0)
     idd  = the supply current at the operating point less the bench's 1 uA
     rib  = dV(IBIAS) / dI between 1 and 1.1 uA, vib = V(IBIAS) - rib * 1 uA
     inw, infl: least squares on the model's own .noise: OUT's density is linear in them,
          S(f) = S0(f) + inw B(f) + infl C(f) (three model .noise runs give S0, B, C; S0
          with the driver's vnw and vnfl), fitted
          to the transistors' density from 0.5 to 250 Hz, in relative error, each point
          weighted by the band it stands for (floored at 0)
3. The model with these parameters (tools/model_run.py): its corner from an .ac in the
   same fixture (tools/corner.py), and the 10 s synthetic ECG against an ideal
   first-order filter at the model's own corner.

Prints, as `name = number`: corner_err_pct (model corner against the transistors', %),
ecg_err_pct, t_corner_hz, m_corner_hz, the fitted ceq_nf, gp_ns (raw), rf_kohm, rs_kohm,
ro_mohm, co_pf, offset_mv, drv_offset_mv (vosd), idd_ua, vib_v, rib_kohm, inw_fa (white
noise current, fA/rtHz), infl_fa (flicker noise current at 1 Hz, fA/rtHz), vnw_nv (the
driver's white noise voltage, nV/rtHz), vnfl_nv (its flicker noise voltage at 1 Hz,
nV/rtHz), drv_noise_uv (the driver's devices' share of the transistors' OUT noise, 0.5 to
250 Hz), noise_uv (the transistors' OUT noise, 0.5 to 250 Hz) and model_noise_uv (the
fitted model's). Writes the
parameters to params.txt in the run folder. Exits non-zero, with a message and no
figures of the failed step, when any simulation, read, measure or fit fails.
"""
import argparse
import cmath
import math
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import corner  # noqa: E402
import model_run  # noqa: E402
import noise_top  # noqa: E402
from model_run import RunError  # noqa: E402

GUESSES = os.path.join(ROOT, "benches", "guesses.spice")
FIXTURE = os.path.join(ROOT, "benches", "fixture.spice")
TOP = os.path.join(ROOT, "spice", "kuscap.spice")
BIAS_A = 1e-6      # the bench's bias current (benches/fixture.spice)
NOISE_PTS = 40     # points a decade of the .noise runs, as the noise bench (transistors and model alike)
DRV = ".xdrv."     # the output driver's devices in the noise record (xdut.xdrv of kuscap_am)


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
        "ac dec 50 1 1e7",
        "wrdata t_ac.txt v(out) v(cx) v(in) i(v.xdut.vam)",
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


def _vec(path, node):
    freqs, vals, in_db = corner.read_record(path, node)
    if in_db:
        raise RunError("%s: %s was written in dB, a complex vector was expected" % (path, node))
    return freqs, [complex(v) for v in vals]


def _at(freqs, vals, f):
    """The value at frequency f, interpolated linearly between the two points around it."""
    pts = sorted(zip(freqs, vals))
    for (f0, v0), (f1, v1) in zip(pts, pts[1:]):
        if f0 <= f <= f1:
            x = (f - f0) / (f1 - f0) if f1 > f0 else 0.0
            return v0 + x * (v1 - v0)
    raise RunError("frequency %g Hz is outside the record (%g to %g Hz)" % (f, pts[0][0], pts[-1][0]))


def fit(run, fig, cpar):
    ac = os.path.join(run, "t_ac.txt")
    f, out = _vec(ac, "v(out)")
    _, cx = _vec(ac, "v(cx)")
    _, vin = _vec(ac, "v(in)")
    _, iam = _vec(ac, "i(v.xdut.vam)")
    mags = corner.to_db(out)
    fc = corner.corner_hz(f, mags, 0.0)
    p, raw = {}, {}
    f1 = min(f)
    i_rs = _at(f, iam, f1)
    if abs(i_rs) == 0:
        raise RunError("no current through Rs at %g Hz" % f1)
    p["rs"] = ((_at(f, vin, f1) - _at(f, cx, f1)) / i_rs).real
    y1 = _at(f, iam, f1) / _at(f, cx, f1)
    raw["gp"] = y1.real
    p["gp"] = max(y1.real, 0.0)
    w = 2 * math.pi * fc
    yc = _at(f, iam, fc) / _at(f, cx, fc) - p["gp"] - 1j * w * cpar
    z = 1 / yc
    if not z.imag < 0:
        raise RunError("Y(CX) at the corner (%g Hz) is not capacitive: Z = %s" % (fc, z))
    p["ceq"] = -1 / (w * z.imag)
    raw["rf"] = z.real
    p["rf"] = max(z.real, 1.0)
    p["ro"], p["co"] = fig["ro"], fig["co"]
    p["vos"] = fig["op_buf_offset_mv"] / 1000
    p["vosd"] = fig["op_drv_offset_mv"] / 1000
    p["idd"] = fig["op_idd_a"] - BIAS_A
    p["rib"] = (fig["op_vib2_v"] - fig["op_vib1_v"]) / (0.1 * BIAS_A)
    p["vib"] = fig["op_vib1_v"] - p["rib"] * BIAS_A
    for k in ("rs", "ceq", "ro", "rib"):
        if not p[k] > 0 or not math.isfinite(p[k]):
            raise RunError("fit: %s = %g is not a positive finite value" % (k, p[k]))
    if not p["co"] >= 0:
        raise RunError("fit: co = %g is negative" % p["co"])
    return fc, p, raw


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
        for p in (header, netlist):
            if not os.path.isfile(p):
                raise RunError("%s not found" % p)
        model_run._prepare(run, osdi)
        fig = run_transistors(run, header, netlist)
        fig["ro"], fig["co"] = run_outpole(run, header, netlist)
        cpar = model_run.model_params()["cpar"]
        t_fc, p, raw = fit(run, fig, cpar)
        p["vnw"], p["vnfl"], drv_noise = fit_drv_noise(run)
        p["inw"], p["infl"] = fit_noise(run, header, p, osdi)
        with open(os.path.join(run, "params.txt"), "w") as f:
            f.write("# Kuscap model parameters fitted by tools/model_bench.py at this corner\n")
            for k in sorted(p):
                f.write("%s = %.10g\n" % (k, p[k]))
        _, _, m_noise = model_noise(run, header, p, osdi, "fitted")
        res = model_run.run(os.path.join(run, "model"), header, p, osdi=osdi)
    except (RunError, corner.CornerError) as e:
        print("ERROR: model bench: %s" % e, file=sys.stderr)
        print("ERROR: model bench: %s" % e)
        return 1
    m_fc = res["corner_hz"]
    out = [
        ("corner_err_pct", 100 * (m_fc - t_fc) / t_fc),
        ("ecg_err_pct", res["ecg_err_pct"]),
        ("t_corner_hz", t_fc),
        ("m_corner_hz", m_fc),
        ("ceq_nf", p["ceq"] * 1e9),
        ("gp_ns", raw["gp"] * 1e9),
        ("rf_kohm", raw["rf"] / 1e3),
        ("rs_kohm", p["rs"] / 1e3),
        ("ro_mohm", p["ro"] / 1e6),
        ("co_pf", p["co"] * 1e12),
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
