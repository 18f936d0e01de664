"""Tests of tools/noise_top.py, the noise bench's ranking of device contributions.

Inputs are files in ngspice's ASCII raw format written for these tests (tests/cases/): flat noise
densities over 0 to 100 Hz, so each device's integrated noise is its density
times 10 (sqrt of 100 Hz).
"""
import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(__file__)
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "tools"))
import noise_top  # noqa: E402

CASES = os.path.join(HERE, "cases")


def case(name):
    return os.path.join(CASES, name)


def test_known_values_and_order():
    ranked = noise_top.rank(noise_top.device_totals(case("noise_known.txt")), 5)
    names = [d for d, _ in ranked]
    # a device's own sub-source (n.xb.nr1_extra) is folded, not listed
    assert names == ["n.xb.nr1", "n.xa.nr1", "d.xc"]
    values = dict(ranked)
    assert values["n.xb.nr1"] == pytest.approx(2e-6, rel=1e-9)
    assert values["n.xa.nr1"] == pytest.approx(1e-6, rel=1e-9)
    assert values["d.xc"] == pytest.approx(3e-7, rel=1e-9)


def test_order_follows_values_not_listing():
    ranked = noise_top.rank(noise_top.device_totals(case("noise_swapped.txt")), 2)
    assert ranked[0][0] == "n.xa.nr1"
    assert ranked[0][1] == pytest.approx(2e-6, rel=1e-9)
    assert ranked[1][0] == "n.xb.nr1"


def test_count_limits_the_list():
    assert len(noise_top.rank(noise_top.device_totals(case("noise_known.txt")), 1)) == 1


def test_share_is_rss_of_matching_devices():
    part = noise_top.share(noise_top.device_totals(case("noise_known.txt")), r"\.x[ab]\.")
    assert part == pytest.approx((4e-12 + 1e-12) ** 0.5, rel=1e-9)


def test_share_with_no_match_fails():
    with pytest.raises(ValueError):
        noise_top.share(noise_top.device_totals(case("noise_known.txt")), "nothing_like_this")


def run(*args):
    return subprocess.run([sys.executable, os.path.join(ROOT, "tools", "noise_top.py"), *args],
                          capture_output=True, text=True)


def test_cli_prints_contrib_lines():
    out = run(case("noise_known.txt"), "2")
    assert out.returncode == 0
    assert out.stdout.splitlines() == ["contrib n.xb.nr1 : 2e-06", "contrib n.xa.nr1 : 1e-06"]


def test_missing_file_fails():
    out = run(case("no_such_file.txt"))
    assert out.returncode == 1
    assert "ERROR" in out.stderr


def test_garbled_file_fails():
    out = run(case("noise_garbled.txt"))
    assert out.returncode == 1
    assert "ERROR" in out.stderr


def test_no_argument_and_no_signoff_dir_fails():
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    out = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "noise_top.py")],
                         capture_output=True, text=True, env=env)
    assert out.returncode == 1


def test_spot_share_is_referred_to_the_input():
    # gain = onoise / inoise = 3e-7 / 1e-9 = 300; xa and xb give rss(1e-7, 2e-7) at OUT
    spots = noise_top.spot_share(case("noise_known.txt"), r"\.x[ab]\.", [25.0, 100.0])
    assert [f for f, _ in spots] == [25.0, 100.0]
    for _, x in spots:
        assert x == pytest.approx((1e-14 + 4e-14) ** 0.5 / 300.0, rel=1e-9)


def test_spot_off_the_grid_fails():
    with pytest.raises(ValueError):
        noise_top.spot_share(case("noise_known.txt"), r"\.x[ab]\.", [30.0])


def test_cli_spot_lines_and_bad_flag():
    out = run(case("noise_known.txt"), "0", r"\.xa\.", "--spot", "50")
    assert out.returncode == 0
    assert out.stdout.splitlines()[-1] == r"spot \.xa\. at 50 : 3.333e-10"
    bad = run(case("noise_known.txt"), "0", r"\.xa\.", "--spots", "50")
    assert bad.returncode == 1
    assert "ERROR" in bad.stderr
