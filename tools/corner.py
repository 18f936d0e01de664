#!/usr/bin/env python3
"""Measure the -3 dB corner of an ngspice .ac record.

Reads one response vector of an .ac run from either
  - a wrdata file: whitespace-separated columns, the scale (frequency) and
    then the vector, `freq re im` for a complex vector, `freq value` for a
    real one; with several vectors the scale comes again before each one
    unless `set wr_singlescale` was on; `set wr_vecnames` adds a header line
    of names (a complex vector's name twice, once per column), or
  - an ngspice raw file, ASCII (`set filetype=ascii`) or binary (the
    default), from `write` or `ngspice -b -r`; its one "AC Analysis" plot is
    read, complex or real.
The vector is the first one after the scale, or the one named by --node
(case does not matter). A complex vector is a linear response, and so is a
real one named vm()/mag()/abs() in wrdata or of any raw type but decibel and
phase; a real vector named db()/vdb() or of raw type decibel is in dB
already; any other real vector fails. A headerless wrdata file names no
vectors: its real columns are read as dB (as `wrdata FILE vdb(out)` writes
them), and a headerless layout that can't be split into vectors fails (write
it with `set wr_vecnames`).

The corner is the lowest frequency at which the response falls through
3.0103 dB (half power) below the reference: 0 dB, the `ac 1` input, by
default, or with --ref lowest the response at the lowest frequency of the
record (for a chain with a passband loss). Points are sorted by frequency
first (a sweep may come in either order) and the crossing is interpolated
linearly in log frequency and dB between the two points around it.

Usage: corner.py RECORD [--node NAME] [--ref input|lowest]
Prints one line `corner_hz = <number>` and exits 0. On a missing, garbled or
truncated file, an unknown vector, a non-finite value, fewer than 2 points,
repeated frequencies or no crossing it prints `corner: <reason>` to stderr,
no figure, and exits 1 (2 on bad arguments).

Imported (by the model bench and the datasheet): read_record, to_db,
corner_hz and measure, which raise CornerError.
"""
import argparse
import cmath
import math
import struct
import sys

DROP_DB = 3.0103  # 20 log10(sqrt 2): the half-power point


class CornerError(Exception):
    """The record can't be read or gives no corner."""


def _float(token, where):
    try:
        return float(token)
    except ValueError:
        raise CornerError("%s: %r is not a number" % (where, token)) from None


# ---- raw files (ASCII and binary) ----

def _line(data, pos, last_ok=False):
    """The text line at pos and the position after it."""
    end = data.find(b"\n", pos)
    if end < 0:
        if not last_ok:
            raise CornerError("raw file ends inside a header")
        end = len(data)
    return data[pos:end].decode("latin-1"), end + 1  # a title may hold any byte


def _raw_plot(data, pos):
    """One plot from pos: (plotname, [(name, type)], [[value per point]], next pos)."""
    head = {}
    while True:
        line, pos = _line(data, pos)
        key, _, rest = line.partition(":")
        key = key.strip().lower()
        if key in ("variables", "values", "binary"):
            break
        head[key] = rest.strip()
    if key != "variables":
        raise CornerError("raw file has no Variables: section")
    try:
        nvars, npts = int(head["no. variables"]), int(head["no. points"])
    except (KeyError, ValueError):
        raise CornerError("raw header lacks a readable No. Variables/No. Points") from None
    flags = head.get("flags", "").lower().split()
    if "complex" in flags:
        cplx = True
    elif "real" in flags:
        cplx = False
    else:
        raise CornerError("raw header has no real/complex flag")
    if "unpadded" in flags:
        raise CornerError("unpadded raw files are not read")
    variables = []
    for k in range(nvars):
        line, pos = _line(data, pos)
        parts = line.split()
        if len(parts) < 3 or parts[0] != str(k):
            raise CornerError("garbled variable line %r" % line)
        variables.append((parts[1], parts[2]))
    line, pos = _line(data, pos)
    kind = line.strip().lower()
    if kind == "binary:":
        width = 2 if cplx else 1
        count = npts * nvars * width
        if pos + 8 * count > len(data):
            raise CornerError("binary raw file is truncated: %d points promised" % npts)
        flat = struct.unpack_from("<%dd" % count, data, pos)  # ngspice writes host order
        pos += 8 * count
        vals = [complex(flat[i], flat[i + 1]) for i in range(0, count, 2)] if cplx else flat
        rows = [vals[p * nvars:(p + 1) * nvars] for p in range(npts)]
    elif kind == "values:":
        rows, tokens = [], []
        while len(tokens) < npts * (nvars + 1):
            if pos >= len(data):
                raise CornerError("ASCII raw file is truncated: %d points promised" % npts)
            line, pos = _line(data, pos, last_ok=True)
            tokens.extend(line.split())
        if len(tokens) != npts * (nvars + 1):
            raise CornerError("garbled ASCII raw values")
        for p in range(npts):
            chunk = tokens[p * (nvars + 1):(p + 1) * (nvars + 1)]
            if chunk[0] != str(p):
                raise CornerError("garbled ASCII raw values at point %d" % p)
            row = []
            for tok in chunk[1:]:
                parts = tok.split(",")
                if len(parts) != (2 if cplx else 1):
                    raise CornerError("garbled ASCII raw value %r at point %d" % (tok, p))
                nums = [_float(x, "point %d" % p) for x in parts]
                row.append(complex(*nums) if cplx else nums[0])
            rows.append(row)
    else:
        raise CornerError("raw header ends in %r, not Values: or Binary:" % line)
    return head.get("plotname", ""), variables, rows, pos


def _read_raw(data, node):
    plots, pos = [], 0
    while True:
        while data[pos:pos + 1].isspace():
            pos += 1
        if pos >= len(data):
            break
        name, variables, rows, pos = _raw_plot(data, pos)
        if name.lower().startswith("ac analysis"):
            plots.append((variables, rows))
    if len(plots) != 1:
        raise CornerError("raw file holds %d AC Analysis plots, not one" % len(plots))
    variables, rows = plots[0]
    if variables[0][0].lower() != "frequency":
        raise CornerError("the plot's scale is %s, not frequency" % variables[0][0])
    names = [n.lower() for n, _ in variables]
    if node is None:
        if len(variables) < 2:
            raise CornerError("the plot has no vector besides its scale")
        k = 1
    elif node.lower() in names[1:]:
        k = names.index(node.lower(), 1)
    else:
        raise CornerError("no vector %s in the plot (it has %s)" % (node, ", ".join(names[1:])))
    vtype = variables[k][1].lower()
    if vtype == "phase":
        raise CornerError("vector %s is a phase, not a response" % variables[k][0])
    freqs = [complex(r[0]).real for r in rows]
    if vtype == "decibel":
        return freqs, [complex(r[k]).real for r in rows], True
    return freqs, [complex(r[k]) for r in rows], False


# ---- wrdata files ----

def _real_kind(name):
    """True if a real wrdata vector is in dB, False if a magnitude."""
    low = name.lower()
    if low.startswith(("db(", "vdb(", "idb(")):
        return True
    if low.startswith(("mag(", "vm(", "im(", "abs(")):
        return False
    raise CornerError("can't tell whether real vector %s is in dB or a magnitude" % name)


def _read_wrdata(text, node):
    lines = [ln.split() for ln in text.splitlines() if ln.strip()]
    if not lines:
        raise CornerError("empty file")
    names = None
    try:
        float(lines[0][0])
    except ValueError:
        names, lines = lines[0], lines[1:]
    if not lines:
        raise CornerError("wrdata file has no rows")
    ncols = len(names) if names else len(lines[0])
    cols = [[] for _ in range(ncols)]
    for i, row in enumerate(lines, 2 if names else 1):
        if len(row) != ncols:
            raise CornerError("row %d has %d columns, not %d" % (i, len(row), ncols))
        for c, tok in enumerate(row):
            cols[c].append(_float(tok, "row %d" % i))
    scale = cols[0]
    # vectors as (name, [column indices])
    vectors = []
    if names:
        if names[0].lower() != "frequency":
            raise CornerError("the scale is %s, not frequency" % names[0])
        c = 1
        while c < ncols:
            if names[c] == names[0]:
                if cols[c] != scale:
                    raise CornerError("column %d is named %s but is not the scale"
                                      % (c + 1, names[0]))
                c += 1
            elif c + 1 < ncols and names[c + 1] == names[c]:
                vectors.append((names[c], [c, c + 1]))
                c += 2
            else:
                vectors.append((names[c], [c]))
                c += 1
    else:
        starts = [0] + [c for c in range(1, ncols) if cols[c] == scale] + [ncols]
        for a, b in zip(starts, starts[1:]):
            if b - a not in (2, 3):
                raise CornerError("can't split %d headerless wrdata columns into vectors; "
                                  "write the file with set wr_vecnames" % ncols)
            vectors.append((None, list(range(a + 1, b))))
    if not vectors:
        raise CornerError("wrdata file has no vector besides its scale")
    if node is None:
        name, idx = vectors[0]
    elif names is None:
        raise CornerError("a headerless wrdata file names no vectors; no %s in it" % node)
    else:
        hits = [v for v in vectors if v[0].lower() == node.lower()]
        if not hits:
            raise CornerError("no vector %s in the file (it has %s)"
                              % (node, ", ".join(v[0] for v in vectors)))
        name, idx = hits[0]
    if len(idx) == 2:
        return scale, [complex(re, im) for re, im in zip(cols[idx[0]], cols[idx[1]])], False
    return scale, cols[idx[0]], True if name is None else _real_kind(name)


# ---- the record and its corner ----

def read_record(path, node=None):
    """Read one vector of an .ac record: (freqs, values, in_db).

    values are complex (or real magnitudes) when in_db is False, dB when True.
    """
    try:
        with open(path, "rb") as fh:
            data = fh.read()
    except OSError as err:
        raise CornerError("%s: %s" % (path, err.strerror or err)) from None
    try:
        if data.lstrip().lower().startswith((b"title:", b"date:", b"plotname:")):
            return _read_raw(data, node)
        try:
            text = data.decode("ascii")
        except UnicodeDecodeError:
            raise CornerError("neither a raw file nor a text wrdata file") from None
        return _read_wrdata(text, node)
    except CornerError as err:
        raise CornerError("%s: %s" % (path, err)) from None


def to_db(values, in_db=False):
    """The response in dB: 20 log10 |v|, or values as they are if in_db."""
    out = []
    for v in values:
        if not cmath.isfinite(v):
            raise CornerError("non-finite value %r" % v)
        if in_db:
            out.append(float(v))
        elif v == 0:
            raise CornerError("zero magnitude: its dB is not finite")
        else:
            out.append(20.0 * math.log10(abs(v)))
    return out


def corner_hz(freqs, mags_db, ref_db=0.0):
    """The lowest frequency where mags_db falls through ref_db - 3.0103 dB.

    ref_db is a number (0 dB: the `ac 1` input) or "lowest" (the response at
    the lowest frequency). Points may come in any order; they are sorted.
    """
    if len(freqs) != len(mags_db):
        raise CornerError("%d frequencies but %d values" % (len(freqs), len(mags_db)))
    if len(freqs) < 2:
        raise CornerError("fewer than 2 points")
    for f, m in zip(freqs, mags_db):
        if not (math.isfinite(f) and math.isfinite(m)):
            raise CornerError("non-finite point (%r Hz, %r dB)" % (f, m))
        if f <= 0:
            raise CornerError("frequency %r Hz is not positive" % f)
    pts = sorted(zip(freqs, mags_db))
    for (f0, _), (f1, _) in zip(pts, pts[1:]):
        if f0 == f1:
            raise CornerError("frequency %g Hz comes twice" % f0)
    ref = pts[0][1] if ref_db == "lowest" else float(ref_db)
    level = ref - DROP_DB
    for (f0, d0), (f1, d1) in zip(pts, pts[1:]):
        if d0 > level >= d1:
            t = (level - d0) / (d1 - d0)
            return math.exp(math.log(f0) + t * (math.log(f1) - math.log(f0)))
    raise CornerError("no -3 dB crossing: the response goes from %.4g dB at %g Hz to "
                      "%.4g dB at %g Hz, the level is %.4g dB"
                      % (pts[0][1], pts[0][0], pts[-1][1], pts[-1][0], level))


def measure(path, node=None, ref="input"):
    """The corner of a record file in Hz; ref is "input" (0 dB) or "lowest"."""
    if ref not in ("input", "lowest"):
        raise CornerError("unknown reference %r" % ref)
    freqs, values, in_db = read_record(path, node)
    try:
        return corner_hz(freqs, to_db(values, in_db), 0.0 if ref == "input" else "lowest")
    except CornerError as err:
        raise CornerError("%s: %s" % (path, err)) from None


class _Parser(argparse.ArgumentParser):
    def error(self, message):
        print("corner: %s" % message, file=sys.stderr)
        sys.exit(2)


def main(argv=None):
    parser = _Parser(prog="corner.py",
                     description="Print the -3 dB corner of an ngspice .ac record.")
    parser.add_argument("record", help="wrdata or raw (ASCII or binary) file of an .ac run")
    parser.add_argument("--node",
                        help="vector to read, e.g. v(out) (default: the first after the scale)")
    parser.add_argument("--ref", choices=("input", "lowest"), default="input",
                        help="0 dB reference: the ac 1 input (default) "
                             "or the response at the lowest frequency")
    args = parser.parse_args(argv)
    try:
        fc = measure(args.record, args.node, args.ref)
    except CornerError as err:
        print("corner: %s" % err, file=sys.stderr)
        return 1
    print("corner_hz = %.6g" % fc)
    return 0


if __name__ == "__main__":
    sys.exit(main())
