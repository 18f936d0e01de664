#!/usr/bin/env python3
"""Writes Kuscap's datasheet, doc/datasheet.md, and its plots in doc/plots/.

Reads what the last runs left in build/ (nothing is simulated here):
  build/signoff/kuscap/report.json and spec/values.csv   signoff run signoff/kuscap.toml
  build/signoff/kuscap/spec/BENCH/CORNER/...             that run's folders: ac_out.txt
      (the ac bench's response), noise_spectra.raw (the noise bench),
      model/CORNER/command.log and model/CORNER/model/ecg_wave.txt (the model bench)
  build/signoff/kuscap_core/report.json                  signoff run signoff/kuscap_core.toml
      (the core's area and its locked corner row on the extracted core)
  build/signoff/kuscap.sim.psrr/spec/psrr/CORNER/run.log  signoff sim of the psrr bench,
      which make datasheet runs first (no row holds it, so signoff run leaves it out)
  build/sweeps/offset300_samples.txt (make offset300), if it is there
and the configuration files (signoff/*.toml) for the limits. Any file it needs that is
missing or unreadable stops it with a message; it writes nothing then.
The -3 dB corners it plots are read by tools/corner.py.

Usage: python3 tools/datasheet.py   (make datasheet, after make test or make signoff)
"""
import csv
import json
import math
import os
import re
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import corner  # noqa: E402
import noise_top  # noqa: E402

RUN = os.path.join(ROOT, "build", "signoff", "kuscap")
CORE = os.path.join(ROOT, "build", "signoff", "kuscap_core")
PSRR = os.path.join(ROOT, "build", "signoff", "kuscap.sim.psrr")
OUT = os.path.join(ROOT, "doc", "datasheet.md")
PLOTS = os.path.join(ROOT, "doc", "plots")
CORNERS = ["tt", "slow_cold", "fast_hot"]


class SheetError(Exception):
    pass


def need(path):
    if not os.path.isfile(path):
        raise SheetError("%s is missing: run `make test` (or `make signoff`) first" % os.path.relpath(path, ROOT))
    return path


def toml(path):
    with open(need(path), "rb") as f:
        return tomllib.load(f)


def rows_of(config):
    """[[spec]] rows of a configuration and the files it includes, in order."""
    cfg = toml(os.path.join(ROOT, config))
    rows = []
    if "include" in cfg:
        rows += rows_of(cfg["include"])
    return rows + cfg.get("spec", [])


def values(run):
    """{row: {where: value}} from a run's spec/values.csv (samples under their names; a
    statistic row's bounds, which share one name, under that name and #1, #2...)."""
    out = {}
    with open(need(os.path.join(run, "spec", "values.csv"))) as f:
        for r in csv.DictReader(f):
            try:
                row, where, v = r["row"], r["where"], float(r["value"])
            except (KeyError, ValueError, TypeError):
                raise SheetError("%s: unreadable line %r" % (os.path.join(run, "spec", "values.csv"), r))
            d = out.setdefault(row, {})
            k, n = where, 1
            while k in d:
                n += 1
                k = "%s #%d" % (where, n)
            d[k] = v
    return out


def printed(log):
    """name = number lines of a bench's log."""
    figs = {}
    for line in open(need(log)):
        m = re.match(r"^\s*([a-z][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if m:
            figs[m.group(1)] = float(m.group(2))
    return figs


def fmt(v, nd=4):
    if v is None:
        return ""
    a = abs(v)
    if a != 0 and (a >= 1e5 or a < 1e-3):
        return "%.4g" % v
    return ("%." + str(nd) + "g") % v


def limit(row):
    lo, hi, u = row.get("min"), row.get("max"), row.get("unit", "")
    if lo is not None and hi is not None:
        return "%s to %s %s" % (lo, hi, u)
    if lo is not None:
        return "≥ %s %s" % (lo, u)
    return "≤ %s %s" % (hi, u)


def figure_table(rows, vals, source):
    lines = ["| row | figure | limit | min | typ (tt) | max | corners | mismatch samples | met | source |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for r in rows:
        v = vals.get(r["name"], {})
        corners = {w: x for w, x in v.items() if "sample" not in w and "3sigma" not in w}
        samples = [x for w, x in v.items() if "sample" in w and "3sigma" not in w]
        bounds = [x for w, x in v.items() if "3sigma" in w]
        if not corners and not samples and not bounds:
            lines.append("| %s | %s | %s | | | | | | not run | |" % (r["name"], r["figure"], limit(r)))
            continue
        cs = list(corners.values())
        lo = min(cs) if cs else None
        hi = max(cs) if cs else None
        typ = corners.get("tt")
        met = all((r.get("min") is None or x >= r["min"]) and (r.get("max") is None or x <= r["max"])
                  for x in cs + samples + bounds)
        met_s = "yes" if met else "no"
        if r.get("stretch"):
            met_s += " (stretch)"
        spread = "%s to %s (%d)" % (fmt(min(samples)), fmt(max(samples)), len(samples)) if samples else ""
        if bounds:
            n = re.search(r"of (\d+) samples", " ".join(v))
            spread = "mean ± 3 sigma %s to %s (%s samples)" % (fmt(min(bounds)), fmt(max(bounds)),
                                                                n.group(1) if n else "?")
        src = "model (against the extracted core)" if r["figure"].startswith("model.") else source
        lines.append("| %s | %s | %s | %s | %s | %s | %s | %s | %s | %s |" % (
            r["name"], r["figure"], limit(r), fmt(lo), fmt(typ), fmt(hi),
            " ".join(w for w in CORNERS if w in corners), spread, met_s, src))
    return "\n".join(lines)


def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def _finish(plt, fig, ax, xlabel, ylabel, title, name):
    """Labels, grid and legend of one plot, saved as doc/plots/NAME.png."""
    ax.set_xlabel(xlabel)
    ax.set_ylabel(ylabel)
    ax.set_title(title, fontsize=9)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(os.path.join(PLOTS, name + ".png"))
    plt.close(fig)


def plot_response():
    plt = _pyplot()
    fig, ax = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    spec = os.path.join(RUN, "spec", "ac")
    samples = sorted(d for d in os.listdir(need_dir(spec)) if d.startswith("tt_sample_"))
    fcs = {}
    for d in samples:
        f, v, db = corner.read_record(need(os.path.join(spec, d, "ac_out.txt")), "v(out)")
        ax.semilogx(f, corner.to_db(v, db), color="0.75", lw=0.6)
    for c, col in zip(CORNERS, ["k", "tab:blue", "tab:red"]):
        path = need(os.path.join(spec, c, "ac_out.txt"))
        f, v, db = corner.read_record(path, "v(out)")
        fcs[c] = corner.corner_hz(f, corner.to_db(v, db))
        ax.semilogx(f, corner.to_db(v, db), color=col, lw=1.2, label="%s (%.1f Hz)" % (c, fcs[c]))
    ax.plot([], [], color="0.75", lw=0.6, label="tt, %d mismatch samples" % len(samples))
    ax.set_xlim(0.5, 1e7)
    ax.set_ylim(-80, 5)
    _finish(plt, fig, ax, "frequency (Hz)", "OUT over the source (dB)",
            "Kuscap response, extracted core (signoff run, ac bench)", "response")
    return fcs, len(samples)


def need_dir(path):
    if not os.path.isdir(path):
        raise SheetError("%s is missing: run `make test` first" % os.path.relpath(path, ROOT))
    return path


def plot_noise():
    plt = _pyplot()
    fig, ax = plt.subplots(figsize=(6.4, 3.4), dpi=100)
    for c, col in zip(["tt", "slow_cold", "fast_hot"], ["k", "tab:blue", "tab:red"]):
        path = os.path.join(RUN, "spec", "noise", c, "noise_spectra.raw")
        if c != "tt" and not os.path.isfile(path):
            continue
        names, data = noise_top.read_ascii_raw(need(path))
        if "onoise_spectrum" not in data:
            raise SheetError("%s: no onoise_spectrum" % path)
        ax.loglog(data["frequency"], [x * 1e9 for x in data["onoise_spectrum"]], color=col, label=c)
    _finish(plt, fig, ax, "frequency (Hz)", "OUT noise (nV/rtHz)",
            "Output noise density, extracted core (signoff run, noise bench)", "noise")


def plot_ecg():
    plt = _pyplot()
    path = need(os.path.join(RUN, "spec", "model", "tt", "model", "ecg_wave.txt"))
    t, src, out, ideal = [], [], [], []
    with open(path) as f:
        head = f.readline().split()
        if [h.lower() for h in head] != ["time", "v(src)", "v(out)", "v(ideal)"]:
            raise SheetError("%s: unexpected columns %s" % (path, head))
        for line in f:
            p = line.split()
            tt = float(p[0])
            if tt > 3.0:
                break
            t.append(tt)
            src.append(float(p[1]))
            out.append(float(p[2]))
            ideal.append(float(p[3]))
    if len(t) < 1000:
        raise SheetError("%s: too few points" % path)
    fig, ax = plt.subplots(figsize=(6.4, 3.4), dpi=100)
    ax.plot(t, [x * 1e3 for x in src], color="0.7", lw=0.5, label="source (ECG, wander, 50 Hz)")
    ax.plot(t, [x * 1e3 for x in ideal], color="tab:blue", lw=1.0, label="ideal first-order filter")
    ax.plot(t, [x * 1e3 for x in out], color="k", lw=0.6, ls="--", label="model OUT")
    _finish(plt, fig, ax, "time (s)", "voltage (mV)",
            "Synthetic ECG through the model at tt, first 3 s of 10 (model bench)", "ecg")


def main():
    try:
        report = json.load(open(need(os.path.join(RUN, "report.json"))))
        core_report = json.load(open(need(os.path.join(CORE, "report.json"))))
        rows = rows_of("signoff/kuscap.toml")
        core_rows = rows_of("signoff/kuscap_core.toml")
        vals = values(RUN)
        core_vals = values(CORE)
        model = {c: printed(os.path.join(RUN, "spec", "model", c, "command.log")) for c in CORNERS}
        psrr = {c: printed(os.path.join(PSRR, "spec", "psrr", c, "run.log")) for c in CORNERS}
        # IBIAS's voltage with the bench's 1 uA in the pin: the model bench's line through
        # the pin at 1 and 1.1 uA, vib (its zero-current intercept) + rib x 1 uA
        vpin = {}
        for c in CORNERS:
            if "vib_v" not in model[c] or "rib_kohm" not in model[c]:
                raise SheetError("%s: no vib_v or rib_kohm" % os.path.join(RUN, "spec", "model", c, "command.log"))
            vpin[c] = "%.3f" % (model[c]["vib_v"] + model[c]["rib_kohm"] * 1e3 * 1e-6)
        os.makedirs(PLOTS, exist_ok=True)
        fcs, nsamp = plot_response()
        plot_noise()
        plot_ecg()
    except (SheetError, corner.CornerError, ValueError, OSError) as e:
        print("datasheet: %s" % e, file=sys.stderr)
        return 1
    area = core_report["figures"].get("kuscap_core.area_um2")
    wiring = core_report["figures"].get("kuscap_core.wiring_fF")
    off300 = os.path.join(ROOT, "build", "sweeps", "offset300_samples.txt")
    if os.path.isfile(off300):
        ok, bad = [], []
        for line in open(off300):
            p = line.split()
            if not p or p[0].startswith("#"):
                continue
            if len(p) != 3 or p[1] == "none":
                bad.append(p[0])
            elif p[2] == "solved":
                ok.append(float(p[1]))
            else:
                bad.append(p[0])
        if len(ok) > 2:
            m = sum(ok) / len(ok)
            sd = math.sqrt(sum((x - m) ** 2 for x in ok) / (len(ok) - 1))
            off_text = ("`make offset300` (build/sweeps/offset300_samples.txt, extracted core): of %d "
                        "samples at tt, %d solved their operating point: mean %.3f mV, sigma %.3f mV, "
                        "mean ± 3 sigma %.2f to %.2f mV (limit ±20 mV)"
                        % (len(ok) + len(bad), len(ok), m, sd, m - 3 * sd, m + 3 * sd))
            if bad:
                off_text += ("; %d did not (samples %s: ngspice fell back to its transient "
                             "operating point, design note 26)." % (len(bad), ", ".join(bad)))
            else:
                off_text += "; none fell back to ngspice's transient operating point (design note 30)."
        else:
            off_text = "build/sweeps/offset300_samples.txt holds too few solved samples."
    else:
        off_text = ("Not in this build: `make offset300` was not run here; the README's review table "
                    "gives its last result.")
    verdict = report.get("verdict")
    mp = ["| parameter | unit | " + " | ".join(CORNERS) + " |", "|---|---|---|---|---|"]
    for k, u in [("ceq_nf", "nF"), ("gp_ns", "nS"), ("rf_kohm", "kOhm"), ("r1_mohm", "MOhm"),
                 ("fade_khz", "kHz"), ("fade_q", ""), ("cpar_pf", "pF"), ("rs_kohm", "kOhm"),
                 ("cbs_pf", "pF"), ("ro_mohm", "MOhm"), ("co_pf", "pF"), ("cdi_pf", "pF"),
                 ("offset_mv", "mV"),
                 ("drv_offset_mv", "mV"), ("idd_ua", "uA"),
                 ("vib_v", "V"), ("rib_kohm", "kOhm"), ("inw_fa", "fA/rtHz"),
                 ("infl_fa", "fA/rtHz at 1 Hz"), ("vnw_nv", "nV/rtHz"),
                 ("vnfl_nv", "nV/rtHz at 1 Hz"), ("t_corner_hz", "Hz"), ("m_corner_hz", "Hz"),
                 ("corner_err_pct", "%"), ("ecg_err_pct", "%"), ("model_ac_db", "dB"),
                 ("model_ac_hz", "Hz"), ("model_phase_deg", "deg"),
                 ("ecg_vs_transistors_pct", "%"), ("drv_noise_uv", "uV"),
                 ("noise_uv", "uV"), ("model_noise_uv", "uV")]:
        mp.append("| %s | %s | %s |" % (k, u, " | ".join(fmt(model[c].get(k)) for c in CORNERS)))
    ps = ["| figure | " + " | ".join(CORNERS) + " |", "|---|---|---|---|"]
    for k in ["psrr_50hz_db", "psrr_1khz_db", "psrr_100khz_db", "psrr_worst_db", "psrr_worst_hz"]:
        ps.append("| %s | %s |" % (k, " | ".join(fmt(psrr[c].get(k)) for c in CORNERS)))
    text = TEMPLATE.format(
        verdict=verdict,
        table=figure_table(rows, vals, "extracted core"),
        core_table=figure_table(core_rows, core_vals, "extracted core (kuscap_core.toml)"),
        model_table="\n".join(mp),
        psrr_table="\n".join(ps),
        area="%.0f" % area if area else "(not in the report)",
        wiring="%.0f" % wiring if wiring else "(not in the report)",
        idd=fmt(vals.get("supply", {}).get("tt")),
        fc_tt=fcs["tt"], fc_sc=fcs["slow_cold"], fc_fh=fcs["fast_hot"], nsamp=nsamp,
        off300=off_text,
        vib_tt=vpin["tt"], vib_sc=vpin["slow_cold"], vib_fh=vpin["fast_hot"],
    )
    with open(OUT, "w") as f:
        f.write(text)
    print("datasheet: wrote %s and doc/plots/response.png, noise.png, ecg.png" % os.path.relpath(OUT, ROOT))
    return 0


TEMPLATE = """<!-- Generated by tools/datasheet.py (make datasheet) from the runs in build/ named below;
     edit the generator, not this file. -->
# Kuscap datasheet

Kuscap is a grounded capacitance multiplier in IHP SG13G2 (sg13_hv MOS) that emulates
2.0 nF at its node CX from 20 pF of cap_cmim, with one Operational Trans-resistance
Amplifier (OTRA) and the resistor ratio Km = R2/R1 = 100; with its series resistor Rs
and a buffer it is a first-order low-pass filter of about 155 Hz for an ECG channel.
Every figure below names its source: the extracted core (kuscap_core extracted from
its Magic layout, the blocks outside it as schematics: buffer, bias, Rs, the output
pole and the output driver), or the Verilog-A model (model/kuscap.va), and the run that made it.
Last verdict of `signoff run signoff/kuscap.toml`: SIGNOFF {verdict}.

## Pins

| pin | direction | what it is |
|---|---|---|
| VDD | supply | 3.0 to 3.6 V |
| VSS | supply | ground; the resistor bodies and the substrate |
| IBIAS | input | bias current, 1 uA into the pin; the pin then sits at {vib_tt} V at tt, {vib_sc} V at slow_cold, {vib_fh} V at fast_hot (vib + rib x 1 uA from the model bench of the signoff run, on the extracted core's operating point) |
| VREF | input | the filter's signal ground, mid-supply, from the system |
| IN | input | filter input, from a source of about 10 kOhm; 0.5 Vpp range about VREF |
| CX | analog | the emulated capacitor's node (2.0 nF to VREF), after Rs |
| OUT | output | the output pole's node (1.5 MOhm into 50 pF) copied by a unity-gain driver; drives a 5 pF load and a switched 5 pF sampler, reset to VSS before each 2 us track; a sampler that arrives above OUT (reset to VDD, or holding a higher sample) fails to settle to 0.5 mV within a 2 us track |

## Operating conditions

VDD 3.0 to 3.6 V; 0 to 70 C; IBIAS 1 uA; VREF at VDD/2; source 10 kOhm; load 5 pF and
a switched 5 pF sampler, reset to VSS before each 2 us track (the sampler row's condition).
The sign-off corners: tt (3.3 V, 27 C), slow_cold (ss, 3.0 V, 0 C, wcs passives),
fast_hot (ff, 3.6 V, 70 C, bcs passives).

## Block diagram

```
 src 10k      Rs 487k (kuscap_rs)   CX                  REF   RO 1.5M  PO          OUT ── 5 pF
 ──/\\/\\/── IN ──/\\/\\/────────────────┬──────────[BUF +]──┬──/\\/\\/──┬──[DRV +]──┬──
                                     │   R1      [BUF -]──┤          ── [DRV -]──┘
                                     └─/\\/\\/── O         │  CO 50 pF │  (kuscap_drv:
                                               │         │  to VREF  │   unity gain)
                                               │         │  (kuscap_out)
          VREF ──||── PCS ─/\\/\\/─ P ┌────────┐ │         │ REF: the OTRA's
          Cs 20 pF       RC 2M      │  OTRA  ├─┘         │ inner ground
          VSS  ──||───────────── P  │        │ O         │
          CD 2.2 pF (body dummy)  N │        │ REF ──────┘
                     ┌──────────────┤        │
          O ──/\\/\\/──┘              └────────┘
          R2 = 25 rhigh units (150 MOhm), CL across; R1 = 4 units (1.5 MOhm)
```

## Figures of every row (signoff run signoff/kuscap.toml, build/signoff/kuscap/)

Min and max over the three corners the row names; the mismatch column gives the
spread of the fixed-seed samples at tt and their count. The offset row is judged
as mean ± 3 sigma of its samples (the spread column holds the two bounds).
Unmet rows are listed in signoff/pending with their reasons.

{table}

The drawn core's own configuration (signoff run signoff/kuscap_core.toml,
build/signoff/kuscap_core/): DRC and LVS are its checks; its one row:

{core_table}

## Response, noise and the model

![response](plots/response.png)

Response of OUT over the source at the three corners (corners read by
tools/corner.py from each run's ac_out.txt: {fc_tt:.1f}, {fc_sc:.1f} and {fc_fh:.1f} Hz)
and the {nsamp} mismatch samples at tt; source: extracted core, ac bench of the
signoff run.

![noise](plots/noise.png)

Output noise density (noise bench, extracted core, signoff run); the rows integrate
it from 0.5 to 250 Hz.

![ecg](plots/ecg.png)

A 10 s synthetic ECG (tools/ecg.py, after the dynamical model of McSharry and
co-workers, 72 beats a minute with baseline wander and 50 Hz) through the model at
tt, fitted at that corner, against an ideal first-order filter at the model's own
corner; source: model, the model bench of the signoff run.

### The model's parameters at each corner (model bench, tools/model_bench.py)

Fitted from short runs of the extracted core and the blocks at that corner (none from
OUT's response or the chain's corner), then the model run in the same fixture
(model_corner, model_ecg and model_ac are the rows above; design note 36). gp_ns is
carried with its sign; rf_kohm is the emulated capacitor's series resistance and
fade_khz, fade_q its fade's pole pair, both from the fitted sections of model/kuscap.va;
r1_mohm is the R1 path that the emulated capacitor tends to above the fade. model_ac_db
is the largest gap between the model's and the transistors' response from 0.5 Hz to
1 MHz (at model_ac_hz), model_phase_deg the largest phase gap there, and
ecg_vs_transistors_pct the ECG record through the model against the same record through
the transistors' own .ac. offset_mv is OUT over IN, drv_offset_mv the output driver's share of it
(OUT over the output pole's node PO). noise_uv is the transistors' OUT noise from 0.5
to 250 Hz, drv_noise_uv the output driver's devices' share of it, model_noise_uv the
model's with the fitted noise currents and the driver's fitted noise voltage.

{model_table}

## Supply rejection (psrr bench, extracted core, `signoff sim` by make datasheet)

Ripple on VDD with VREF held still, OUT over VDD in dB (negative is rejection); no
row holds it.

{psrr_table}

Ground ripple (VSS against VREF) is the project row `ripple` above.

## Area and current

- Core area: {area} um² (kuscap_core.area_um2, signoff run of kuscap_core.toml, from
  the drawn layout); its extracted wiring capacitance {wiring} fF. The blocks outside
  the core (buffer, bias, Rs, output pole with its 50 pF) are not drawn yet.
- Supply current at tt: {idd} uA, the bench's 1 uA bias included (supply row).

## Mismatch, crossings and review runs

- Offset over 300 samples (DR6): {off300}
- The crossings (`make crossings`) and the design-review runs (`make design`) are
  recorded in the README with the netlist each ran on.

![layout](../layout/kuscap_core.png)

The drawn core (layout/kuscap_core.tcl, Magic), as made by `make layout-png`.
"""


if __name__ == "__main__":
    sys.exit(main())
