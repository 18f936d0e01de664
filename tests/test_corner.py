"""Tests of tools/corner.py, the -3 dB corner of an ngspice .ac record.

Inputs are ngspice 45's own wrdata and raw files of small RC decks, and cases
derived from them, all made by tests/cases/make_corner_cases.py (its docstring
lists them), which this module runs into a fresh temporary folder when it is
loaded (simulation output is not committed); if that fails, the module fails to
load and the tests fail. The expected corners come from the nominal R and C, not
from the script.
"""
import math
import os
import re
import subprocess
import sys
import tempfile

import pytest

HERE = os.path.dirname(__file__)
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "tools"))
import corner  # noqa: E402

CASES = tempfile.mkdtemp(prefix="kuscap_corner_cases_")
_made = subprocess.run([sys.executable, os.path.join(HERE, "cases", "make_corner_cases.py"), CASES],
                       capture_output=True, text=True)
if _made.returncode != 0:
    raise RuntimeError("tests/cases/make_corner_cases.py failed (exit %d): %s"
                       % (_made.returncode, (_made.stderr or _made.stdout).strip()[-2000:]))
R, C = 10e3, 100e-9
FC = 1 / (2 * math.pi * R * C)  # 159.155 Hz
TOL = 0.005  # 0.5 %


def case(name):
    return os.path.join(CASES, name)


def run(*args):
    return subprocess.run([sys.executable, os.path.join(ROOT, "tools", "corner.py"), *args],
                          capture_output=True, text=True)


# every format of the nominal RC: (file, --node)
NOMINAL = [
    ("corner_rc_nominal_wrdata.txt", None),          # headerless, complex v(out)
    ("corner_rc_nominal_wrdata_vdb.txt", None),      # headerless, real vdb(out)
    ("corner_rc_nominal_wrdata_names.txt", "v(out)"),  # wr_vecnames, scale repeated
    ("corner_rc_nominal_wrdata_names.txt", "V(OUT)"),  # names match in any case
    ("corner_rc_nominal_wrdata_single.txt", None),   # wr_singlescale and wr_vecnames
    ("corner_rc_nominal_wrdata_single.txt", "v(out)"),
    ("corner_rc_nominal.raw.txt", "v(out)"),         # ASCII raw, all vectors
    ("corner_rc_nominal.raw.bin", "v(out)"),         # binary raw, all vectors
    ("corner_rc_batch.raw.bin", "v(out)"),           # ngspice -b -r: AC and OP plots
]


@pytest.mark.parametrize("name,node", NOMINAL)
def test_nominal_rc_corner(name, node):
    assert corner.measure(case(name), node) == pytest.approx(FC, rel=TOL)


@pytest.mark.parametrize("name,node", [("corner_rc_double_r_wrdata.txt", None),
                                       ("corner_rc_double_r.raw.bin", None)])
def test_doubled_r_is_caught(name, node):
    fc = corner.measure(case(name), node)
    assert abs(fc / FC - 1) > TOL, "a doubled R passed as the nominal corner"
    assert fc == pytest.approx(1 / (2 * math.pi * 2 * R * C), rel=TOL)


@pytest.mark.parametrize("up,down,node", [
    ("corner_rc_nominal_wrdata.txt", "corner_rc_nominal_desc_wrdata.txt", None),
    ("corner_rc_nominal.raw.txt", "corner_rc_nominal_desc.raw.txt", "v(out)"),
    ("corner_rc_nominal.raw.bin", "corner_rc_nominal_desc.raw.bin", "v(out)"),
])
def test_descending_sweep_gives_the_same_corner(up, down, node):
    assert corner.measure(case(down), node) == pytest.approx(corner.measure(case(up), node),
                                                             rel=1e-12)


def test_formats_agree():
    values = [corner.measure(case(n), v) for n, v in NOMINAL]
    assert max(values) / min(values) - 1 < 1e-6


def test_ref_lowest_on_a_passband_loss():
    # 10k in series, 10k load: -6.02 dB flat, corner 1/(2 pi (R || R) C)
    fc = corner.measure(case("corner_rc_loss.raw.txt"), ref="lowest")
    assert fc == pytest.approx(1 / (2 * math.pi * (R / 2) * C), rel=TOL)
    with pytest.raises(corner.CornerError, match="no -3 dB crossing"):
        corner.measure(case("corner_rc_loss.raw.txt"))


def test_ref_lowest_on_no_loss_is_the_plain_corner():
    assert corner.measure(case("corner_rc_nominal_wrdata.txt"), ref="lowest") == \
        pytest.approx(FC, rel=TOL)


def test_read_record_kinds():
    f, v, in_db = corner.read_record(case("corner_rc_nominal_wrdata.txt"))
    assert not in_db and isinstance(v[0], complex) and len(f) == 101
    f2, v2, in_db2 = corner.read_record(case("corner_rc_nominal_wrdata_vdb.txt"))
    assert in_db2 and f2 == f
    assert corner.to_db(v) == pytest.approx(v2, abs=1e-6)
    f3, v3, _ = corner.read_record(case("corner_rc_nominal.raw.bin"), "v(out)")
    assert f3 == pytest.approx(f, rel=1e-8)
    assert [abs(x) for x in v3] == pytest.approx([abs(x) for x in v], rel=1e-7, abs=1e-12)


def test_interpolation_is_linear_in_log_f_and_db():
    # the level -3.0103 dB is halfway from 0 to -6.0206 dB: the geometric mean
    assert corner.corner_hz([100.0, 1000.0], [0.0, -6.0206]) == pytest.approx(
        math.sqrt(100.0 * 1000.0), rel=1e-12)


def test_corner_hz_of_a_first_order_response_any_order():
    freqs = [10 ** (k / 20) for k in range(0, 101)]
    db = [-10 * math.log10(1 + (f / 200.0) ** 2) for f in freqs]
    assert corner.corner_hz(freqs[::-1], db[::-1]) == pytest.approx(200.0, rel=1e-3)
    assert corner.corner_hz(freqs, [d - 6 for d in db], ref_db="lowest") == \
        pytest.approx(200.0, rel=1e-3)


@pytest.mark.parametrize("freqs,db,what", [
    ([100.0], [0.0], "fewer than 2"),
    ([100.0, 100.0, 1000.0], [0.0, -1.0, -9.0], "twice"),
    ([0.0, 1000.0], [0.0, -9.0], "not positive"),
    ([100.0, 1000.0], [0.0, float("nan")], "non-finite"),
    ([100.0, 1000.0], [0.0], "frequencies but"),
    ([100.0, 1000.0], [-4.0, -9.0], "no -3 dB crossing"),  # starts below the level
])
def test_corner_hz_rejects(freqs, db, what):
    with pytest.raises(corner.CornerError, match=what):
        corner.corner_hz(freqs, db)


def test_cli_prints_one_corner_line():
    out = run(case("corner_rc_nominal.raw.bin"), "--node", "v(out)")
    assert out.returncode == 0 and out.stderr == ""
    lines = out.stdout.splitlines()
    assert len(lines) == 1 and re.fullmatch(r"corner_hz = \S+", lines[0])
    assert float(lines[0].split("=")[1]) == pytest.approx(FC, rel=TOL)


@pytest.mark.parametrize("args,reason", [
    (["corner_no_such_file.txt"], "No such file"),
    (["corner_garbled_wrdata.txt"], "columns"),
    (["corner_truncated.raw.txt"], "truncated"),
    (["corner_truncated.raw.bin"], "truncated"),
    (["corner_rc_short_wrdata.txt"], "no -3 dB crossing"),
    (["corner_rc_loss.raw.txt"], "no -3 dB crossing"),           # loss, reference the input
    (["corner_rc_nominal.raw.txt", "--node", "v(nothere)"], "no vector v\\(nothere\\)"),
    (["corner_rc_nominal_wrdata.txt", "--node", "v(out)"], "names no vectors"),
    (["corner_nan_wrdata.txt"], "non-finite"),
    (["corner_one_point_wrdata.txt"], "fewer than 2 points"),
    (["corner_rc_nominal_wrdata.txt", "--ref", "highest"], "invalid choice"),
])
def test_cli_failure_prints_no_figure(args, reason):
    out = run(*([case(args[0])] + args[1:]))
    assert out.returncode != 0
    assert out.stdout == ""
    assert out.stderr.startswith("corner: ")
    assert re.search(reason, out.stderr)


def test_missing_file_raises_corner_error():
    with pytest.raises(corner.CornerError):
        corner.read_record(case("corner_no_such_file.txt"))


@pytest.mark.xfail(strict=False, reason=(
    "a headerless wr_singlescale file of two real vectors (vdb(out) vdb(in)) has the "
    "shape of one complex vector `freq re im`, which ngspice writes by default; it is "
    "read as vdb(out) + j vdb(in) and fails with no crossing (no figure): such files "
    "need set wr_vecnames"))
def test_headerless_singlescale_real_vectors():
    assert corner.measure(case("corner_rc_nominal_wrdata_single_vdb.txt")) == \
        pytest.approx(FC, rel=TOL)
