import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

from overload import wrong_codes  # noqa: E402

RULES = (None, None, 1023, "reference", 0, "reference")


def test_clean_record():
    assert wrong_codes([511, 644, 1023, 645, 0, 643], RULES) == 0


def test_wrapped_overload_counts():
    # a positive overload that wraps to 0, and a negative one that wraps to 1023
    assert wrong_codes([511, 644, 0, 644, 1023, 644], RULES) == 2


def test_one_sided_wrong_is_caught_in_both_orders():
    assert wrong_codes([511, 644, 1022, 644, 0, 644], RULES) == 1
    assert wrong_codes([511, 644, 1023, 644, 1, 644], RULES) == 1


def test_reference_after_overload_must_match():
    assert wrong_codes([511, 644, 1023, 646, 0, 644], RULES) == 1
    assert wrong_codes([511, 644, 1023, 644, 0, 642], RULES) == 1


def test_missing_code_fails():
    with pytest.raises(ValueError):
        wrong_codes([511, 644, 1023, 644, 0], RULES)
