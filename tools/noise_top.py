#!/usr/bin/env python3
"""Rank device noise contributions from an ngspice .noise run.

Reads the ASCII raw file of the noise1 plot (onoise_spectrum and one
onoise_DEVICE vector per device, each in V/sqrt(Hz)), integrates each
device's power spectral density over the run's frequencies (trapezoid rule
in linear frequency) and prints the largest ones as
    contrib DEVICE : VRMS
lines, which are not figures. A device's own noise sources (vectors named
DEVICE_SOURCE beside a vector DEVICE) are folded into DEVICE's vector and are
not listed again.

Why not ngspice's own noise2 per-device totals: in ngspice 45 they read about
1.6 times the integral of the device's own spectrum for the kit's rhigh units
(doc/design-notes.md), while the total agrees.

Usage: noise_top.py [RAWFILE [N [REGEX [--spot F1,F2,...]]]]
(exit 1 on a missing or garbled file)
With REGEX it also prints 'share REGEX : VRMS', the rss of the listed devices
whose names match REGEX (Python re.search), and fails when none match.
With --spot it also prints, at each frequency Fk of the run (Hz, within 0.1 %),
'spot REGEX at Fk : X', the rss of those devices' output densities divided by
the run's gain there (onoise_spectrum over inoise_spectrum): their share
referred to the run's input source, in its unit per rtHz.
With no RAWFILE it reads $SIGNOFF_DIR/noise_spectra.raw, as the noise
bench's post script.
"""
import os
import re
import sys


def read_ascii_raw(path):
    """Return (names, {name: [values]}) from an ngspice ASCII raw file (one plot)."""
    with open(path) as fh:
        lines = fh.read().splitlines()
    nvars = npts = None
    i = 0
    while i < len(lines):
        line = lines[i]
        if line.startswith("No. Variables:"):
            nvars = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            npts = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            break
        i += 1
    if nvars is None or npts is None or i >= len(lines):
        raise ValueError("not an ASCII raw file: no variable header")
    names = []
    for k in range(nvars):
        parts = lines[i + 1 + k].split()
        if len(parts) < 3 or int(parts[0]) != k:
            raise ValueError("garbled variable list at line %d" % (i + 2 + k))
        names.append(parts[1])
    i += 1 + nvars
    if not lines[i].startswith("Values:"):
        raise ValueError("no Values: section")
    flat = " ".join(lines[i + 1:]).split()
    data = {n: [] for n in names}
    pos = 0
    for p in range(npts):
        if pos >= len(flat) or int(flat[pos]) != p:
            raise ValueError("garbled value block for point %d" % p)
        pos += 1
        for n in names:
            if pos >= len(flat):
                raise ValueError("file ends inside point %d" % p)
            data[n].append(float(flat[pos].split(",")[0]))
            pos += 1
    return names, data


def integrate(freq, density):
    total = 0.0
    for k in range(1, len(freq)):
        total += 0.5 * (density[k] ** 2 + density[k - 1] ** 2) * (freq[k] - freq[k - 1])
    return total ** 0.5


def top_devices(names):
    """The devices of a raw file's onoise_DEVICE vectors, each device's own noise
    sources (DEVICE_SOURCE beside DEVICE) folded into it and not listed."""
    devices = [n[len("onoise_"):] for n in names
               if n.startswith("onoise_") and n != "onoise_spectrum"]
    if not devices:
        raise ValueError("no onoise_DEVICE vectors")
    own = set(devices)
    return [d for d in devices
            if not any(d != o and d.startswith(o + "_") for o in own)]


def device_totals(path):
    """Return {device: integrated V rms} for every device of the raw file."""
    names, data = read_ascii_raw(path)
    freq = data[names[0]]
    if len(freq) < 2:
        raise ValueError("fewer than two frequencies")
    return {d: integrate(freq, data["onoise_" + d]) for d in top_devices(names)}


def rank(values, count=5):
    """The count largest of {device: V rms}, largest first."""
    return sorted(values.items(), key=lambda kv: -kv[1])[:count]


def share(values, pattern):
    """The rss of the devices of {device: V rms} whose names match pattern."""
    hits = [v for d, v in values.items() if re.search(pattern, d)]
    if not hits:
        raise ValueError("no device matches %r" % pattern)
    return sum(v * v for v in hits) ** 0.5


def spot_share(path, pattern, freqs):
    """[(f, referred density)] of the devices matching pattern at each f in freqs."""
    names, data = read_ascii_raw(path)
    if "inoise_spectrum" not in data or "onoise_spectrum" not in data:
        raise ValueError("no inoise_spectrum or onoise_spectrum vector")
    freq = data[names[0]]
    hits = [d for d in top_devices(names) if re.search(pattern, d)]
    if not hits:
        raise ValueError("no device matches %r" % pattern)
    out = []
    for f in freqs:
        k = min(range(len(freq)), key=lambda i: abs(freq[i] - f))
        if abs(freq[k] - f) > 1e-3 * f:
            raise ValueError("no point at %g Hz" % f)
        if data["inoise_spectrum"][k] <= 0:
            raise ValueError("zero input-referred density at %g Hz" % f)
        gain = data["onoise_spectrum"][k] / data["inoise_spectrum"][k]
        dens = sum(data["onoise_" + d][k] ** 2 for d in hits) ** 0.5
        out.append((f, dens / gain))
    return out


def main(argv):
    if len(argv) < 2:
        if not os.environ.get("SIGNOFF_DIR"):
            print("usage: noise_top.py [RAWFILE [N]]", file=sys.stderr)
            return 1
        argv = [argv[0], os.path.join(os.environ["SIGNOFF_DIR"], "noise_spectra.raw")]
    count = int(argv[2]) if len(argv) > 2 else 5
    spots = None
    try:
        if len(argv) > 4:
            if argv[4] != "--spot" or len(argv) != 6:
                raise ValueError("expected --spot F1,F2,... after REGEX")
            spots = spot_share(argv[1], argv[3], [float(f) for f in argv[5].split(",")])
        values = device_totals(argv[1])
        ranked = rank(values, count)
        part = share(values, argv[3]) if len(argv) > 3 else None
    except (OSError, ValueError, IndexError, re.error) as err:
        print("ERROR: noise_top: %s: %s" % (argv[1], err), file=sys.stderr)
        return 1
    for dev, vrms in ranked:
        print("contrib %s : %.4g" % (dev, vrms))
    if part is not None:
        print("share %s : %.4g" % (argv[3], part))
    for f, x in spots or []:
        print("spot %s at %g : %.4g" % (argv[3], f, x))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
