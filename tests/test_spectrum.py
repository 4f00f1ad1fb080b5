import math

import numpy as np
import pytest

from measure import spectrum
from measure.sine import RecordError


def tone(cycles, length=64, amplitude=1.0, harmonics=()):
    n = np.arange(length)
    record = amplitude * np.sin(2 * math.pi * cycles * n / length + 0.2)
    for order, level_db in harmonics:
        record += amplitude * 10 ** (level_db / 20) * np.sin(2 * math.pi * order * cycles * n / length)
    return record


def test_known_third_harmonic():
    # 31 cycles in 64: the third harmonic folds to bin 29
    record = tone(31, harmonics=[(3, -72.0)])
    assert spectrum.sfdr_db(record, 31) == pytest.approx(72.0, abs=0.05)


@pytest.mark.parametrize("second, third", [(-60.0, -80.0), (-80.0, -60.0)])
def test_worst_spur_wins_in_either_order(second, third):
    record = tone(31, harmonics=[(2, second), (3, third)])
    assert spectrum.sfdr_db(record, 31) == pytest.approx(60.0, abs=0.05)


def test_offset_is_not_a_spur():
    record = tone(31, harmonics=[(3, -70.0)]) + 0.3
    assert spectrum.sfdr_db(record, 31) == pytest.approx(70.0, abs=0.05)


def test_fundamental_found_without_cycles():
    record = tone(31, harmonics=[(3, -50.0)])
    assert spectrum.sfdr_db(record) == pytest.approx(50.0, abs=0.05)


@pytest.mark.parametrize("record", [[], [0.0] * 3, [float("inf")] * 64])
def test_garbled_record_fails(record):
    with pytest.raises(RecordError):
        spectrum.sfdr_db(record, 31)


def test_pure_tone_without_spur_fails():
    with pytest.raises(RecordError):
        spectrum.sfdr_db(np.array([1.0, 0.0, -1.0, 0.0] * 16), 16)
