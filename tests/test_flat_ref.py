"""Tests of layout/flat_ref.py, which writes kuscap_core's schematic reference flat
with inner nets named as Magic names them (review R9). Inputs are the small netlists
of tests/cases/flat_ref/, written for this test; the expected lines are written out
here by hand from those netlists."""
import os
import subprocess
import sys

HERE = os.path.dirname(__file__)
ROOT = os.path.dirname(HERE)
SCRIPT = os.path.join(ROOT, "layout", "flat_ref.py")
CASES = os.path.join(HERE, "cases", "flat_ref")


def run(*files):
    return subprocess.run([sys.executable, SCRIPT] + [os.path.join(CASES, f) for f in files],
                          capture_output=True, text=True)


def test_flat_names_and_pins():
    r = run("top.spice", "leaves.spice")
    assert r.returncode == 0, r.stderr
    lines = [l for l in r.stdout.splitlines() if not l.startswith("*")]
    assert lines[0] == ".subckt kuscap_core A B VSS"
    assert "XM1_xu M xu_inner VSS VSS sg13_hv_nmos w=1u l=4u ng=1 m=1" in lines
    assert "XR1_xu A xu_inner VSS rhigh w=0.5e-6 l=10e-6 m=1 b=0" in lines
    assert "XC1_xv M B cap_cmim w=10e-6 l=10e-6 m=1" in lines
    assert not any("cparasitic" in l for l in lines)
    assert lines[-1] == ".ends kuscap_core"


def test_missing_leaf_fails():
    r = run("top.spice", "top.spice")
    assert r.returncode == 1
    assert "no subcircuit leaf_a" in r.stderr


def test_missing_top_fails():
    r = run("leaves.spice", "leaves.spice")
    assert r.returncode == 1
    assert "no kuscap_core" in r.stderr
