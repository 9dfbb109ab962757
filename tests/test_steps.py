import subprocess
import sys
from pathlib import Path

import pytest

from steps import ExtractionError, endpoint_step, linearity, read_edges, supply_shift

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


def run(*words):
    return subprocess.run([sys.executable, "-m", "steps", *words], cwd=ROOT, capture_output=True, text=True)


def figures(output):
    found = {}
    for line in output.splitlines():
        name, value = line.split(" = ")
        found.setdefault(name, []).append(float(value))
    return found


# KNOWN CURVES

def test_linear_step_per_path():
    curves = read_edges(CASES / "linear.txt")
    assert endpoint_step(curves["a"]) == pytest.approx(5.5e-12, rel=1e-6)
    assert endpoint_step(curves["b"]) == pytest.approx(4.0e-12, rel=1e-6)


def test_linear_has_no_dnl():
    step, dnl, inl = linearity(read_edges(CASES / "linear.txt")["a"])
    assert max(map(abs, dnl)) < 1e-6
    assert max(map(abs, inl)) < 1e-6


def test_wide_step_values_and_sign():
    step, dnl, inl = linearity(read_edges(CASES / "wide_step.txt")["a"])
    # 62 steps of 5 ps and one of 10 ps span 320 ps.
    assert step == pytest.approx(320e-12 / 63, rel=1e-6)
    assert dnl[10] == pytest.approx(10 / (320 / 63) - 1, abs=1e-6)
    assert dnl[9] == pytest.approx(5 / (320 / 63) - 1, abs=1e-6)
    assert dnl[10] > 0 > dnl[9]
    assert inl[11] == pytest.approx(11 * 5 * 63 / 320 + 5 * 63 / 320 - 11, abs=1e-6)


# WORST OF SEVERAL

@pytest.mark.parametrize("name", ["worst_first.txt", "worst_second.txt"])
def test_worst_dnl_in_either_order(name):
    done = run("dnl", str(CASES / name))
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["dnl_lsb"] == [pytest.approx(10 / (320 / 63) - 1, abs=1e-3)]


def test_supply_shift_of_bowed_curve():
    steps = {label: endpoint_step(delays) for label, delays in read_edges(CASES / "bowed.txt").items()}
    assert supply_shift(steps, "v1.80") == pytest.approx(100 * 0.45 / 5.50, rel=1e-4)


@pytest.mark.parametrize("name", ["sloped.txt", "rising.txt"])
def test_supply_shift_of_sloped_curve_in_either_order(name):
    done = run("trsup", str(CASES / name))
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["tr_shift_pct"] == [pytest.approx(100 * 0.56 / 5.50, rel=1e-4)]
    assert sorted(found["tr_ps"]) == [pytest.approx(5.22, abs=1e-4), pytest.approx(5.50, abs=1e-4), pytest.approx(5.78, abs=1e-4)]


# BAD RECORDS

@pytest.mark.parametrize("name, says", [
    ("garbled.txt", "unreadable number"),
    ("truncated.txt", "expected 'label code t_in t_out'"),
    ("swapped.txt", "not after the input edge"),
])
def test_bad_record_fails(name, says):
    with pytest.raises(ExtractionError, match=says):
        read_edges(CASES / name)
    done = run("dnl", str(CASES / name))
    assert done.returncode != 0
    assert done.stdout == ""
    assert says in done.stderr


def test_missing_record_fails():
    done = run("trsup", str(CASES / "absent.txt"))
    assert done.returncode != 0 and done.stdout == ""
    assert "cannot read" in done.stderr


def test_short_record_fails_for_dnl():
    done = run("dnl", str(CASES / "short.txt"))
    assert done.returncode != 0 and done.stdout == ""
    assert "needs all 64 codes" in done.stderr


def test_missing_reference_supply_fails():
    done = run("trsup", str(CASES / "bowed.txt"), "--reference", "v1.85")
    assert done.returncode != 0 and done.stdout == ""


def test_missing_label_fails():
    done = run("dnl", str(CASES / "linear.txt"), "--labels", "a,b,c")
    assert done.returncode != 0 and "no record of c" in done.stderr
