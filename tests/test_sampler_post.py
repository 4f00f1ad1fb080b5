import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import sampler_post  # noqa: E402
from measure.sine import RecordError  # noqa: E402

F = sampler_post.FREQUENCY_HZ
T = sampler_post.PERIOD_S


def record(aperture_s, first_fall_s=166.7e-9, count=sampler_post.RECORD, third_db=None):
    times = first_fall_s + T * np.arange(count)
    held = np.sin(2 * math.pi * F * (times + aperture_s))
    if third_db is not None:
        held += 10 ** (third_db / 20) * np.sin(3 * 2 * math.pi * F * (times + aperture_s))
    return times, held


@pytest.mark.parametrize("aperture", [1.5e-9, -0.7e-9, 0.0])
def test_aperture_known_with_sign(aperture):
    times, held = record(aperture)
    assert sampler_post.aperture_s(times, held) == pytest.approx(aperture, abs=1e-12)


def test_aperture_independent_of_first_crossing():
    times, held = record(0.9e-9, first_fall_s=2166.8e-9)
    assert sampler_post.aperture_s(times, held) == pytest.approx(0.9e-9, abs=1e-12)


def test_inverted_record_is_half_a_cycle_off():
    # a swapped differential reads as a shift of half the input period, not as a small delay
    times, held = record(1e-9)
    shifted = sampler_post.aperture_s(times, -held)
    assert abs(shifted) > 0.4 / F


def test_crossings_not_periodic_raise():
    times, held = record(1e-9)
    times[10] += 50e-9
    with pytest.raises(RecordError):
        sampler_post.aperture_s(times, held)


def write(path, rows):
    path.write_text("# index trk_fall_s held_v\n" + "".join(f"{r}\n" for r in rows))


def deck_rows(aperture=1e-9, third_db=-74.0, count=sampler_post.WARMUP + sampler_post.RECORD):
    times, held = record(aperture, count=count, third_db=third_db)
    return [f"{i + 1} {t:.12e} {v:.9e}" for i, (t, v) in enumerate(zip(times, held))]


def run_post(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    return subprocess.run([sys.executable, "benches/sampler_post.py"], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def test_post_prints_both_figures(tmp_path):
    write(tmp_path / sampler_post.FILE, deck_rows())
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["sfdr_db"]) == pytest.approx(74.0, abs=0.1)
    assert float(figures["aperture_ns"]) == pytest.approx(1.0, abs=0.01)


@pytest.mark.parametrize("rows", [
    None,                                   # no file
    [],                                     # empty
    deck_rows(count=sampler_post.WARMUP + sampler_post.RECORD - 1),  # a sample missing
    deck_rows()[:-1] + ["34 1.0e-6"],       # garbled line
    deck_rows()[:-1] + ["34 3.4e-5 nan"],   # a failed measure
])
def test_post_fails_on_bad_input(tmp_path, rows):
    if rows is not None:
        write(tmp_path / sampler_post.FILE, rows)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "sfdr_db" not in result.stdout
