#!/usr/bin/env python3
"""Run Kuscap's Verilog-A model alone in the project's bench fixture.

The model (model/kuscap.va, compiled by `make model` to build/model/kuscap.osdi) stands in
the fixture of the transistor benches, benches/fixture.spice, in place of the kuscap
subcircuit: the same 10 kOhm rppd source, VREF at VDD/2, 1 uA into IBIAS and the 5 pF
cap_cmim load on OUT. The fixture is read from that file at run time, its
`.include spice/kuscap.spice` dropped and its `xdut ... kuscap` line replaced by the model's
N instance, so the two cannot drift apart. The corner comes from a header file of ngspice
lines (the corner's .lib lines, .temp and .param vdd; no cells): model/tt.spice at tt, or
signoff's $SIGNOFF_HEADER.

Two decks are written into the run folder and run with ngspice (one thread):
  (a) model_ac.sp: .ac from 0.1 Hz to 10 MHz (50 points a decade) of OUT over the source
      (the source is ac 1), written complex with wrdata to ac_out.txt (columns frequency,
      re and im of v(out), a header line of their names); the -3 dB corner is
      read from that file by the project's corner script, tools/corner.py (printed as
      corner_hz), and checked against an ngspice `meas ... when vdb(out)=-3.0103 fall=1` in
      the same deck (printed as corner_meas_hz; the two must agree within 1 %).
  (b) model_ecg.sp: a 10 s transient (step at most 100 us) with the synthetic ECG of
      tools/ecg.py (seed 1; written into the run folder at run time, as a table for
      XSPICE's filesource, ecg_table.txt, or with --source pwl as a PWL source,
      ecg_pwl.inc: the same figure, the PWL 7 times slower) as the source, in series
      with mid-supply as the benches' sources are; beside the chain, an ideal first-order
      RC filter (RREF 1 MOhm, CREF) at the model's own corner from (a), driven by the same
      source node (node ideal). ecg_err_pct = 100 * rms(e) / rms(ideal - mean(ideal)),
      e = (out - mean(out)) - (ideal - mean(ideal)), the means and rms taken over the record
      after its first 0.2 s (0.2 s to 10 s), time-weighted by ngspice's meas. The
      waveforms (src, out, ideal) go to ecg_wave.txt in the run folder, for the datasheet.

ngspice runs in the run folder with a copy of the kit's .spiceinit there (its OSDI models
and model paths; PDK is set to ihp-sg13g2 and PDK_ROOT defaults to /opt/pdk), and each deck
loads the compiled model itself with `pre_osdi` in a .control block ahead of the circuit.
The model is the N instance ndut with `.model kuscap_model kuscap` and the parameters given.

Prints `corner_hz = X`, `corner_meas_hz = X` and `ecg_err_pct = X`, and exits non-zero
with a message on any failure: a missing file or tool, an ngspice error, a measure that
found nothing, an unparsed line.

Parameters: model defaults, overridden by a parameter file (--params: a JSON object, or
`name = value` lines with # comments) and then by --set NAME=VALUE (repeatable). Names are
checked against the parameters declared in model/kuscap.va.

Usage (from anywhere; paths relative to the current directory):
  python3 tools/model_run.py --header model/tt.spice --run build/model/tt
        [--params FILE] [--set ro=1] [--osdi build/model/kuscap.osdi] [--seed 1]
        [--seconds 10] [--skip 0.2] [--source filesource|pwl]
        [--corner-script tools/corner.py]
--header defaults to $SIGNOFF_HEADER, --run to $SIGNOFF_DIR (else build/model/run).

Importable: model_params(), read_params(), fixture_lines(), run_ac(), run_ecg(), run().
"""
import argparse
import json
import math
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
VA = os.path.join(ROOT, "model", "kuscap.va")
FIXTURE = os.path.join(ROOT, "benches", "fixture.spice")
OSDI = os.path.join(ROOT, "build", "model", "kuscap.osdi")
CORNER = os.path.join(ROOT, "tools", "corner.py")
ECG = os.path.join(ROOT, "tools", "ecg.py")
MODEL_CARD = "kuscap_model"     # the .model card's name; its type is the module, kuscap
INSTANCE = "ndut"

sys.path.insert(0, os.path.join(ROOT, "tools"))
import ecg  # noqa: E402


class RunError(Exception):
    """A step that could not run or measure: the figure is not produced."""


def model_params(va=VA):
    """The parameters declared in the Verilog-A file, in order: {name: default}
    (one declaration a line, of one parameter or of several separated by commas)."""
    decl = re.compile(r"^\s*parameter\s+real\s+(.*);")
    pat = re.compile(r"(\w+)\s*=\s*([-+0-9.eE]+)")
    out = {}
    with open(va) as f:
        for line in f:
            m = decl.match(line)
            if m:
                for name, value in pat.findall(m.group(1)):
                    out[name] = float(value)
    if not out:
        raise RunError("no parameters found in %s" % va)
    return out


def _number(name, text, where):
    try:
        v = float(text)
    except (TypeError, ValueError):
        raise RunError("%s: %s = %r is not a number" % (where, name, text))
    if not math.isfinite(v):
        raise RunError("%s: %s = %r is not finite" % (where, name, text))
    return v


def read_params(path, known=None):
    """A parameter file: a JSON object, or `name = value` lines (# comments, blank lines)."""
    known = model_params() if known is None else known
    with open(path) as f:
        text = f.read()
    out = {}
    if text.lstrip().startswith("{"):
        try:
            obj = json.loads(text)
        except ValueError as e:
            raise RunError("%s: not valid JSON: %s" % (path, e))
        for k, v in obj.items():
            out[k] = _number(k, v, path)
    else:
        for n, line in enumerate(text.splitlines(), 1):
            s = line.split("#", 1)[0].strip()
            if not s:
                continue
            if "=" not in s:
                raise RunError("%s:%d: not a `name = value` line: %r" % (path, n, line))
            k, v = (p.strip() for p in s.split("=", 1))
            out[k] = _number(k, v, "%s:%d" % (path, n))
    for k in out:
        if k not in known:
            raise RunError("%s: %s is not a parameter of the model (%s)"
                           % (path, k, ", ".join(known)))
    return out


def fixture_lines(dut_params, fixture=FIXTURE):
    """benches/fixture.spice with the model's N instance in place of the kuscap subcircuit."""
    with open(fixture) as f:
        lines = f.read().splitlines()
    out, n_inc, n_dut = [], 0, 0
    for line in lines:
        s = line.split()
        if len(s) >= 2 and s[0].lower() == ".include" and s[1].strip("'\"") == "spice/kuscap.spice":
            out.append("* (model run) .include spice/kuscap.spice dropped: the model stands in")
            n_inc += 1
        elif s and s[0].lower() == "xdut" and s[-1].lower() == "kuscap":
            if len(s) != 9:
                raise RunError("%s: xdut line has not the 7 ports of kuscap: %r" % (fixture, line))
            out.append("* (model run) %s" % line)
            out.append("%s %s %s" % (INSTANCE, " ".join(s[1:8]), MODEL_CARD))
            n_dut += 1
        else:
            out.append(line)
    if n_inc != 1 or n_dut != 1:
        raise RunError("%s: expected one `.include spice/kuscap.spice` and one `xdut ... kuscap` "
                       "line, found %d and %d" % (fixture, n_inc, n_dut))
    card = ".model %s kuscap" % MODEL_CARD
    for k in sorted(dut_params):
        card += "\n+ %s=%.10g" % (k, dut_params[k])
    return out + [card]


def _env():
    env = dict(os.environ)
    env.setdefault("PDK_ROOT", "/opt/pdk")
    env["PDK"] = "ihp-sg13g2"      # the kit's .spiceinit reads $PDK_ROOT/$PDK
    return env


def _prepare(run, osdi):
    os.makedirs(run, exist_ok=True)
    if not os.path.isfile(osdi):
        raise RunError("%s not found: run `make model` first" % osdi)
    src = os.path.join(_env()["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
    if not os.path.isfile(src):
        raise RunError("the kit's ngspice setup %s is not there" % src)
    with open(src) as f:
        init = f.read()
    with open(os.path.join(run, ".spiceinit"), "w") as f:
        f.write("* Generated by tools/model_run.py: a copy of %s\n" % src)
        f.write(init)


def _deck_head(title, header, osdi):
    return [
        "* %s" % title,
        "* Generated by tools/model_run.py; do not edit.",
        ".control",
        "pre_osdi %s" % osdi,
        ".endc",
        ".include %s" % header,
    ]


_ERR = re.compile(r"error|warning: .*(singular|timestep)|timestep too small|out of bounds|"
                  r"simulation interrupted|no simulations run|aborted|failed", re.I)


def _ngspice(run, deck, log):
    """Runs ngspice -b on deck in run; returns its output. Fails on an error or exit status."""
    try:
        p = subprocess.run(["ngspice", "-b", deck], cwd=run, env=_env(),
                           stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except OSError as e:
        raise RunError("ngspice could not start: %s" % e)
    with open(os.path.join(run, log), "w") as f:
        f.write(p.stdout)
    bad = [l for l in p.stdout.splitlines() if _ERR.search(l)]
    if p.returncode != 0 or bad:
        raise RunError("ngspice on %s: exit %d%s (see %s)"
                       % (deck, p.returncode, "".join("\n  " + l for l in bad[:10]),
                          os.path.join(run, log)))
    return p.stdout


def _figure(text, name, where):
    vals = re.findall(r"^\s*%s\s*=\s*(\S+)\s*$" % re.escape(name), text, re.M)
    if len(vals) != 1:
        raise RunError("%s: expected one `%s = number` line, found %d" % (where, name, len(vals)))
    return _number(name, vals[0], where)


def run_ac(run, header, params, osdi=OSDI, corner_script=CORNER):
    """Deck (a): returns (corner_hz from the corner script, corner_hz from ngspice's meas)."""
    deck = _deck_head("Kuscap model run (a): ac of OUT over the source", header, osdi)
    deck += fixture_lines(params)
    deck += [
        "vdd vdd 0 {vdd}",
        "vsrc src 0 dc {vdd/2} ac 1",
        ".control",
        "set num_threads=1",
        "ac dec 50 0.1 1e7",
        "let m_fc = -1",
        "meas ac m_fc when vdb(out)=-3.0103 fall=1",
        "if m_fc < 0",
        "  echo \"ERROR: model ac: no -3 dB crossing found\"",
        "  quit 1",
        "end",
        "echo \"ngspice_fc = $&m_fc\"",
        "* the source is ac 1 at src: v(out) is OUT over the source",
        "set wr_vecnames",
        "set wr_singlescale",
        "option numdgt=12",
        "wrdata ac_out.txt v(out)",
        ".endc",
        ".end",
    ]
    path = os.path.join(run, "model_ac.sp")
    with open(path, "w") as f:
        f.write("\n".join(deck) + "\n")
    out = _ngspice(run, "model_ac.sp", "model_ac.log")
    meas = _figure(out, "ngspice_fc", "model_ac.log")
    data = os.path.join(run, "ac_out.txt")
    if not os.path.isfile(data) or os.path.getsize(data) == 0:
        raise RunError("model ac: %s not written" % data)
    if not os.path.isfile(corner_script):
        raise RunError("the corner script %s is not there: the corner can't be read"
                       % corner_script)
    p = subprocess.run([sys.executable, corner_script, data], stdout=subprocess.PIPE,
                       stderr=subprocess.PIPE, text=True)
    if p.returncode != 0:
        raise RunError("%s %s: exit %d: %s" % (corner_script, data, p.returncode,
                                                p.stderr.strip() or p.stdout.strip()))
    fc = _figure(p.stdout, "corner_hz", corner_script)
    if not fc > 0:
        raise RunError("%s: corner_hz = %g is not a frequency" % (corner_script, fc))
    if abs(fc - meas) > 0.01 * meas:
        raise RunError("the corner script reads %g Hz, ngspice's meas %g Hz: more than 1 %% apart"
                       % (fc, meas))
    return fc, meas


def run_ecg(run, header, params, corner_hz, osdi=OSDI, seed=1, seconds=10.0, skip=0.2,
            tmax=100e-6, source="filesource"):
    """Deck (b): returns ecg_err_pct against the ideal first-order filter at corner_hz."""
    if not corner_hz > 0:
        raise RunError("model ecg: no corner to set the reference to")
    if not 0 <= skip < seconds:
        raise RunError("model ecg: the skipped start (%g s) must be shorter than the record" % skip)
    if source not in ("filesource", "pwl"):
        raise RunError("model ecg: source %r is neither filesource nor pwl" % source)
    times, volts, _ = ecg.record(seconds, 5000.0, seed)
    by = "tools/ecg.py (from tools/model_run.py, seed %d)" % seed
    if source == "pwl":
        ecg.write_pwl(os.path.join(run, "ecg_pwl.inc"), times, volts, "vecg", "src", "srcm", by=by)
        src_lines = [".include ecg_pwl.inc"]
    else:
        table = os.path.join(run, "ecg_table.txt")
        ecg.write_table(table, times, volts, by=by)
        src_lines = [
            "a_ecg %vd([src srcm]) ecg_file",
            ".model ecg_file filesource (file=\"%s\" amploffset=[0] amplscale=[1]" % table,
            "+ timeoffset=0 timescale=1 timerelative=false amplstep=false)",
        ]
    rref = 1e6
    cref = 1.0 / (2.0 * math.pi * corner_hz * rref)
    deck = _deck_head("Kuscap model run (b): 10 s synthetic ECG against an ideal first-order "
                      "filter", header, osdi)
    deck += fixture_lines(params)
    t0, t1 = "%.6g" % skip, "%.6g" % times[-1]
    deck += [
        "vdd vdd 0 {vdd}",
        "* the source: mid-supply that follows VDD (as VREF does), plus the ECG record",
        "esrcm srcm 0 vdd 0 0.5",
    ] + src_lines + [
        "* the ideal reference beside the chain, at the model's own corner (%.6g Hz)" % corner_hz,
        "rref src ideal %.10g" % rref,
        "cref ideal 0 %.10g" % cref,
        ".control",
        "set num_threads=1",
        "save out ideal src",
        "tran %g %s 0 %g" % (tmax, t1, tmax),
        "let m_mo = -1",
        "let m_mi = -1",
        "meas tran m_mo avg v(out) from=%s to=%s" % (t0, t1),
        "meas tran m_mi avg v(ideal) from=%s to=%s" % (t0, t1),
        "if m_mo < 0",
        "  echo \"ERROR: model ecg: no mean of OUT\"",
        "  quit 1",
        "end",
        "if m_mi < 0",
        "  echo \"ERROR: model ecg: no mean of the reference\"",
        "  quit 1",
        "end",
        "let e = (v(out) - m_mo) - (v(ideal) - m_mi)",
        "let r = v(ideal) - m_mi",
        "let m_re = -1",
        "let m_rr = -1",
        "meas tran m_re rms e from=%s to=%s" % (t0, t1),
        "meas tran m_rr rms r from=%s to=%s" % (t0, t1),
        "if m_re < 0",
        "  echo \"ERROR: model ecg: no rms of the error\"",
        "  quit 1",
        "end",
        "if m_rr <= 0",
        "  echo \"ERROR: model ecg: no rms of the reference\"",
        "  quit 1",
        "end",
        "let m_pct = 100 * m_re / m_rr",
        "let m_np = length(time)",
        "echo \"ngspice_ecg_err_pct = $&m_pct\"",
        "echo \"ngspice_ref_rms = $&m_rr\"",
        "echo \"ngspice_points = $&m_np\"",
        "* the waveforms, for the datasheet's plot (tools/datasheet.py)",
        "set wr_vecnames",
        "set wr_singlescale",
        "option numdgt=7",
        "wrdata ecg_wave.txt v(src) v(out) v(ideal)",
        ".endc",
        ".end",
    ]
    with open(os.path.join(run, "model_ecg.sp"), "w") as f:
        f.write("\n".join(deck) + "\n")
    out = _ngspice(run, "model_ecg.sp", "model_ecg.log")
    rms_ref = _figure(out, "ngspice_ref_rms", "model_ecg.log")
    if rms_ref < 0.01:
        raise RunError("model ecg: the reference's rms is %g V: the record did not reach the "
                       "source" % rms_ref)
    return _figure(out, "ngspice_ecg_err_pct", "model_ecg.log")


def run(run_dir, header, params=None, osdi=OSDI, corner_script=CORNER, seed=1,
        seconds=10.0, skip=0.2, source="filesource"):
    """Both decks; returns {figure: value}. params override the model's defaults."""
    params = dict(params or {})
    known = model_params()
    for k in params:
        if k not in known:
            raise RunError("%s is not a parameter of the model" % k)
    header = os.path.abspath(header)
    if not os.path.isfile(header):
        raise RunError("header %s not found" % header)
    run_dir = os.path.abspath(run_dir)
    osdi = os.path.abspath(osdi)
    _prepare(run_dir, osdi)
    fc, meas = run_ac(run_dir, header, params, osdi, corner_script)
    err = run_ecg(run_dir, header, params, fc, osdi, seed, seconds, skip, source=source)
    return {"corner_hz": fc, "corner_meas_hz": meas, "ecg_err_pct": err}


def main(argv=None):
    ap = argparse.ArgumentParser(description="Kuscap's Verilog-A model alone in the bench fixture")
    ap.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"),
                    help="ngspice lines of the corner (default $SIGNOFF_HEADER)")
    ap.add_argument("--run", default=os.environ.get("SIGNOFF_DIR", "build/model/run"),
                    help="run folder (default $SIGNOFF_DIR, else build/model/run)")
    ap.add_argument("--params", help="parameter file: JSON object or `name = value` lines")
    ap.add_argument("--set", action="append", default=[], metavar="NAME=VALUE",
                    help="one parameter, after --params (repeatable)")
    ap.add_argument("--osdi", default=OSDI, help="compiled model (build/model/kuscap.osdi)")
    ap.add_argument("--corner-script", default=CORNER, help="corner script (tools/corner.py)")
    ap.add_argument("--seed", type=int, default=1, help="ECG seed (1)")
    ap.add_argument("--seconds", type=float, default=10.0, help="ECG record length, s (10)")
    ap.add_argument("--skip", type=float, default=0.2, help="start left out of the figure, s (0.2)")
    ap.add_argument("--source", choices=("filesource", "pwl"), default="filesource",
                    help="how the deck reads the ECG record (filesource)")
    a = ap.parse_args(argv)
    try:
        if not a.header:
            raise RunError("no header: give --header or set $SIGNOFF_HEADER")
        known = model_params()
        params = read_params(a.params, known) if a.params else {}
        for item in a.set:
            if "=" not in item:
                raise RunError("--set %r is not NAME=VALUE" % item)
            k, v = (p.strip() for p in item.split("=", 1))
            if k not in known:
                raise RunError("--set: %s is not a parameter of the model (%s)"
                               % (k, ", ".join(known)))
            params[k] = _number(k, v, "--set")
        figs = run(a.run, a.header, params, a.osdi, a.corner_script, a.seed, a.seconds, a.skip,
                   a.source)
    except (RunError, OSError, ValueError, RuntimeError) as e:
        print("model_run: ERROR: %s" % e, file=sys.stderr)
        return 1
    for k in ("corner_hz", "corner_meas_hz", "ecg_err_pct"):
        print("%s = %.6g" % (k, figs[k]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
