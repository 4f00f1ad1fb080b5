import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure.startup import (  # noqa: E402
    first_reach, read_columns, settling_time, start_time, worse)

I0 = 0.5e-6


def ramp_and_settle(t_rise, t_on, tau, t_end, n=20001):
    """Supply ramp 0..1.2 V over t_rise; current rises from t_on as 1 - exp(-t/tau)."""
    t = np.linspace(0.0, t_end, n)
    v = np.clip(t / t_rise, 0.0, 1.0) * 1.2
    i = np.where(t > t_on, I0 * (1.0 - np.exp(-np.maximum(t - t_on, 0.0) / tau)), 0.0)
    return t, v, i


def test_first_reach_ramp():
    t = np.linspace(0, 1e-6, 101)
    v = 1.2 * t / 1e-6
    assert first_reach(t, v, 1.08) == pytest.approx(0.9e-6, rel=1e-9)


def test_exponential_settling_known_answer():
    # 2 % of final after t_on + tau ln 50; from t_ref = 0.9 us
    tau = 0.2e-6
    t, v, i = ramp_and_settle(1e-6, 1e-6, tau, 30e-6, n=60001)
    expected = 1e-6 + tau * math.log(50) - 0.9e-6
    assert start_time(t, v, i, 1.2) == pytest.approx(expected, rel=0.01)


def test_swapped_edge_is_not_taken():
    # measured from the supply's 90 % point, not from the end of the ramp or from 0
    t, v, i = ramp_and_settle(2e-6, 2e-6, 0.1e-6, 40e-6, n=80001)
    expected = 2e-6 + 0.1e-6 * math.log(50) - 1.8e-6
    assert start_time(t, v, i, 1.2) == pytest.approx(expected, rel=0.01)


def test_leaving_the_band_again_counts():
    # enters the band at 1 us, leaves with a dip at 3 us, back for good at 3.2 us
    t = np.linspace(0, 20e-6, 20001)
    i = np.full_like(t, I0)
    i[t < 1e-6] = 0.0
    dip = (t >= 3e-6) & (t < 3.2e-6)
    i[dip] = 0.9 * I0
    assert settling_time(t, i, 0.5e-6) == pytest.approx(2.7e-6, abs=2e-9)


def test_inside_band_at_reference_is_zero():
    t = np.linspace(0, 1e-3, 1001)
    i = I0 * (1 + 0.01 * (1 - t / 1e-3))
    assert settling_time(t, i, 0.9e-3) == 0.0


def test_zero_current_never_settles():
    t = np.linspace(0, 1e-3, 1001)
    i = np.full_like(t, 1e-12)
    assert settling_time(t, i, 0.9e-3, floor=0.1e-6) == math.inf


def test_drift_never_settles():
    t = np.linspace(0, 20e-6, 2001)
    i = I0 * t / 20e-6 + 1e-7
    assert settling_time(t, i, 1e-6) == math.inf


def test_oscillation_never_settles():
    t = np.linspace(0, 20e-6, 20001)
    i = I0 * (1 + 0.1 * np.sin(2 * np.pi * t / 1e-6))
    assert settling_time(t, i, 1e-6) == math.inf


def test_worse_in_both_orders():
    assert worse(0.3, 0.7) == 0.7
    assert worse(0.7, 0.3) == 0.7
    assert worse(0.2, math.inf) == math.inf
    with pytest.raises(ValueError):
        worse(0.2, float("nan"))


def write(path, t, v, i):
    with open(path, "w") as f:
        f.write(" time            v(vdd)          i(vm)\n")
        for row in zip(t, v, i):
            f.write(" ".join(f"{x:.9e}" for x in row) + "\n")


def test_read_columns(tmp_path):
    p = tmp_path / "a.txt"
    write(p, [0, 1, 2], [0, 1.2, 1.2], [0, 1e-7, 2e-7])
    t, i = read_columns(p, ["time", "i(vm)"])
    assert list(i) == [0, 1e-7, 2e-7]
    with pytest.raises(ValueError):
        read_columns(p, ["time", "i(vx)"])


def test_missing_and_garbled_files_raise(tmp_path):
    with pytest.raises(OSError):
        read_columns(tmp_path / "none.txt", ["time"])
    p = tmp_path / "g.txt"
    p.write_text(" time v(vdd) i(vm)\n0 0 0\n1e-6 1.2 nan?\n2e-6 1.2 1e-7\n")
    with pytest.raises(ValueError):
        read_columns(p, ["time", "v(vdd)", "i(vm)"])
    p.write_text(" time v(vdd) i(vm)\n0 0 0\n1e-6 1.2\n2e-6 1.2 1e-7\n")
    with pytest.raises(ValueError):
        read_columns(p, ["time", "v(vdd)", "i(vm)"])
    p.write_text("")
    with pytest.raises(ValueError):
        read_columns(p, ["time"])


def run_post(tmp_path, tau_fast, tau_slow, on_slow=1e-3):
    t, v, i = ramp_and_settle(1e-6, 1e-6, tau_fast, 30e-6, n=30001)
    write(tmp_path / "startup_fast.txt", t, v, i)
    t, v, i = ramp_and_settle(1e-3, on_slow, tau_slow, 1.03e-3, n=20001)
    write(tmp_path / "startup_slow.txt", t, v, i)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.2")
    out = subprocess.run([sys.executable, "benches/startup_post.py"], cwd=ROOT, env=env,
                         capture_output=True, text=True, check=True).stdout
    return {k.strip(): float(x) for k, x in (ln.split("=") for ln in out.splitlines())}


def test_post_picks_the_worse_ramp_in_both_orders(tmp_path):
    # settling from the 90 % point: 0.1 us + tau ln 50 (fast), 100 us + tau ln 50 (slow)
    a = run_post(tmp_path, 0.3e-6, 0.1e-6)
    assert a["t_start_fast_us"] == pytest.approx(0.1 + 0.3 * math.log(50), rel=0.01)
    assert a["t_start_slow_us"] == pytest.approx(100 + 0.1 * math.log(50), rel=0.01)
    assert a["t_start_us"] == a["t_start_slow_us"]
    # slow ramp settled before its 90 % point
    b = run_post(tmp_path, 1.5e-6, 1e-6, on_slow=0.5e-3)
    assert b["t_start_fast_us"] == pytest.approx(0.1 + 1.5 * math.log(50), rel=0.01)
    assert b["t_start_slow_us"] == 0.0
    assert b["t_start_us"] == b["t_start_fast_us"]


def test_post_fails_without_files(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.2")
    r = subprocess.run([sys.executable, "benches/startup_post.py"], cwd=ROOT, env=env,
                       capture_output=True, text=True)
    assert r.returncode != 0
