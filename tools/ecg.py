#!/usr/bin/env python3
"""Kuscap's synthetic ECG record, written as an ngspice source.

The heart signal follows the dynamical ECG model of McSharry, Clifford, Tarassenko and
Smith ("A dynamical model for generating synthetic electrocardiogram signals", IEEE
Transactions on Biomedical Engineering, 2003): a point (x, y) runs round the unit limit
cycle at the angular speed omega = 2 pi / RR, and z, the ECG, is pushed up and down by
five Gaussian terms in the phase theta = atan2(y, x), one for each of the P, Q, R, S and
T waves:

    dx/dt = alpha x - omega y,           alpha = 1 - sqrt(x^2 + y^2)
    dy/dt = alpha y + omega x
    dz/dt = -sum_i a_i dtheta_i exp(-dtheta_i^2 / (2 b_i^2)) - z,
            dtheta_i = (theta - theta_i) wrapped into [-pi, pi]

with the paper's values of theta_i, a_i and b_i (WAVES below). The three equations are
integrated by a fixed-step fourth-order Runge-Kutta at the record's own sample step.
A beat ends where theta wraps from +pi to -pi (mid-diastole, between T and the next P);
each beat k runs at omega = 2 pi / RR_k.

Choices for Kuscap (the filter's input range is 0.5 Vpp about mid-supply):
  - 72 beats per minute: RR_k = 60/72 s plus a Gaussian variation of 20 ms rms (clipped
    at 3 sigma), drawn from a seeded random generator (default seed 1).
  - The heart signal is scaled to 0.2 Vpp (its maximum minus its minimum over the
    record, the QRS's R peak to its Q or S trough) and centred on zero (half-way between
    its maximum and minimum). The paper's baseline term z0 is left at zero in the
    equations; the wander is added outside them, so that its amplitude is as stated.
  - Baseline wander: 0.05 V amplitude at 0.25 Hz (respiration, 15 breaths a minute).
  - Mains interference: 0.02 V amplitude at 50 Hz.
  - The phases of the wander and the mains are drawn from the same seeded generator.
  So the record stays within +-0.17 V of mid-supply (0.34 Vpp at most).
  - 10 s at 5 kHz by default (50,001 points, 100 a mains period).

The record is relative: the deck puts the source in series with mid-supply (vdd/2).
Formats (--format):
  pwl         (default) an ngspice netlist file holding one voltage source
              `NAME PLUS MINUS dc V0 pwl(...)` (V0 the record's first value, for the
              operating point), one time-value pair a '+' continuation line, for the
              deck's .include. ngspice 45 reads 50,001 pairs this way in well under a
              second, and puts a breakpoint at each one (a 10 s transient at 100 us
              steps: 250,005 points, about 9 s with the model).
  filesource  a two-column table (time, volts; '#' comment lines) for XSPICE's
              filesource code model (`a1 %vd([PLUS MINUS]) m1` with `.model m1
              filesource (file="..." amploffset=[0] amplscale=[1] timeoffset=0
              timescale=1 timerelative=false amplstep=false)`): linear between samples,
              no breakpoints, so the same transient takes 100,008 points, about 1.4 s,
              for the same figures.

Output is the same, byte for byte, for the same options and seed.

Usage: python3 tools/ecg.py OUT [--seconds 10] [--rate 5000] [--seed 1]
                               [--format pwl|filesource] [--name vecg] [--plus src]
                               [--minus srcm]
"""
import argparse
import math
import random
import sys

# The paper's Table 1: (name, theta_i in rad, a_i, b_i in rad)
WAVES = (
    ("P", -math.pi / 3.0, 1.2, 0.25),
    ("Q", -math.pi / 12.0, -5.0, 0.1),
    ("R", 0.0, 30.0, 0.1),
    ("S", math.pi / 12.0, -7.5, 0.1),
    ("T", math.pi / 2.0, 0.75, 0.4),
)

BPM = 72.0            # mean heart rate
RR_SD = 0.020         # s, rms beat-to-beat variation of RR
ECG_VPP = 0.2         # V, the heart signal's peak to peak (the QRS)
WANDER_V = 0.05       # V, baseline wander amplitude
WANDER_HZ = 0.25      # Hz, respiration-like
MAINS_V = 0.02        # V, mains interference amplitude
MAINS_HZ = 50.0       # Hz
TWO_PI = 2.0 * math.pi


def rr_intervals(n, seed, bpm=BPM, sd=RR_SD):
    """n beat intervals in seconds: 60/bpm plus a clipped Gaussian variation."""
    rng = random.Random(seed)
    mean = 60.0 / bpm
    out = []
    for _ in range(n):
        d = max(-3.0 * sd, min(3.0 * sd, rng.gauss(0.0, sd)))
        out.append(mean + d)
    return out, rng


def _derivs(x, y, z, omega):
    alpha = 1.0 - math.sqrt(x * x + y * y)
    theta = math.atan2(y, x)
    dz = -z
    for _, th_i, a_i, b_i in WAVES:
        d = math.remainder(theta - th_i, TWO_PI)
        dz -= a_i * d * math.exp(-d * d / (2.0 * b_i * b_i))
    return alpha * x - omega * y, alpha * y + omega * x, dz


def heart(n, dt, rr):
    """The model's z at n samples dt apart, fixed-step RK4; rr gives each beat's RR.

    Returns (z, beat_starts): z in the model's own units, beat_starts the sample
    indices where theta wrapped (a new beat began).
    """
    theta0 = -math.pi + 0.01          # just after mid-diastole: the record opens before a P
    x, y, z = math.cos(theta0), math.sin(theta0), 0.0
    beat = 0
    omega = TWO_PI / rr[0]
    zs = [z]
    starts = [0]
    for i in range(1, n):
        k1 = _derivs(x, y, z, omega)
        k2 = _derivs(x + 0.5 * dt * k1[0], y + 0.5 * dt * k1[1], z + 0.5 * dt * k1[2], omega)
        k3 = _derivs(x + 0.5 * dt * k2[0], y + 0.5 * dt * k2[1], z + 0.5 * dt * k2[2], omega)
        k4 = _derivs(x + dt * k3[0], y + dt * k3[1], z + dt * k3[2], omega)
        th_old = math.atan2(y, x)
        x += dt / 6.0 * (k1[0] + 2.0 * k2[0] + 2.0 * k3[0] + k4[0])
        y += dt / 6.0 * (k1[1] + 2.0 * k2[1] + 2.0 * k3[1] + k4[1])
        z += dt / 6.0 * (k1[2] + 2.0 * k2[2] + 2.0 * k3[2] + k4[2])
        if math.atan2(y, x) < th_old - math.pi:      # wrapped past +-pi: the next beat
            beat += 1
            if beat >= len(rr):
                raise RuntimeError("ecg: more beats than RR intervals drawn")
            omega = TWO_PI / rr[beat]
            starts.append(i)
        zs.append(z)
    return zs, starts


def record(seconds=10.0, rate=5000.0, seed=1):
    """The whole record: (times, volts, info).

    volts is relative to mid-supply. info holds the parts' figures: the RR intervals
    used, the beat starts (sample indices) and the phases drawn.
    """
    if seconds <= 0 or rate <= 0:
        raise ValueError("ecg: seconds and rate must be positive")
    n = int(round(seconds * rate)) + 1
    dt = 1.0 / rate
    n_beats = int(seconds * BPM / 60.0 * 2.0) + 4      # more than enough
    rr, rng = rr_intervals(n_beats, seed)
    z, starts = heart(n, dt, rr)
    zmax, zmin = max(z), min(z)
    if zmax - zmin <= 0:
        raise RuntimeError("ecg: flat heart signal")
    scale = ECG_VPP / (zmax - zmin)
    mid = 0.5 * (zmax + zmin)
    ph_w = rng.uniform(0.0, TWO_PI)
    ph_m = rng.uniform(0.0, TWO_PI)
    times = [i * dt for i in range(n)]
    volts = [
        (z[i] - mid) * scale
        + WANDER_V * math.sin(TWO_PI * WANDER_HZ * times[i] + ph_w)
        + MAINS_V * math.sin(TWO_PI * MAINS_HZ * times[i] + ph_m)
        for i in range(n)
    ]
    info = {"rr": rr[: len(starts)], "beat_starts": starts, "phase_wander": ph_w,
            "phase_mains": ph_m, "heart": [(v - mid) * scale for v in z]}
    return times, volts, info


def write_pwl(path, times, volts, name="vecg", plus="src", minus="srcm", by="tools/ecg.py"):
    with open(path, "w") as f:
        f.write("* Generated by %s: synthetic ECG record (%d points, %.6g s); do not edit.\n"
                % (by, len(times), times[-1]))
        # dc: the record's first value, so that the operating point is the record's start
        f.write("%s %s %s dc %.7g pwl(\n" % (name, plus, minus, volts[0]))
        for t, v in zip(times, volts):
            f.write("+ %.7g %.7g\n" % (t, v))
        f.write("+ )\n")


def write_table(path, times, volts, by="tools/ecg.py"):
    with open(path, "w") as f:
        f.write("# Generated by %s: synthetic ECG record (%d points, %.6g s); do not edit.\n"
                % (by, len(times), times[-1]))
        for t, v in zip(times, volts):
            f.write("%.7g %.7g\n" % (t, v))


def main(argv=None):
    ap = argparse.ArgumentParser(description="Kuscap synthetic ECG record as an ngspice source")
    ap.add_argument("out", help="file to write")
    ap.add_argument("--seconds", type=float, default=10.0, help="record length, s (10)")
    ap.add_argument("--rate", type=float, default=5000.0, help="samples per second (5000)")
    ap.add_argument("--seed", type=int, default=1, help="seed of the RR variation and phases (1)")
    ap.add_argument("--format", choices=("pwl", "filesource"), default="pwl")
    ap.add_argument("--name", default="vecg", help="source name for pwl (vecg)")
    ap.add_argument("--plus", default="src", help="source's + node for pwl (src)")
    ap.add_argument("--minus", default="srcm", help="source's - node for pwl (srcm)")
    a = ap.parse_args(argv)
    try:
        times, volts, info = record(a.seconds, a.rate, a.seed)
        if a.format == "pwl":
            write_pwl(a.out, times, volts, a.name, a.plus, a.minus)
        else:
            write_table(a.out, times, volts)
    except (OSError, ValueError, RuntimeError) as e:
        print("ecg: ERROR: %s" % e, file=sys.stderr)
        return 1
    beats = len(info["beat_starts"])
    print("ecg: %s: %d points, %g s, %d beats started, %.4f to %.4f V"
          % (a.out, len(times), times[-1], beats, min(volts), max(volts)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
