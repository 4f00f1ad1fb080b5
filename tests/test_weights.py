import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure import weights  # noqa: E402

UNIT = 6.3e-15


def deck_output(unit=UNIT, scale=None, extra_f=20e-15):
    """What the weights deck prints for an array of `unit` capacitors, each group scaled
    by scale[group] (1 by default), with extra_f of TOP's load beside the groups and Z."""
    scale = scale or {}
    lines = [f"unit_f = {unit:.6e}"]
    total = extra_f + unit
    for control, group, units in weights.GROUPS:
        capacitance = units * unit * scale.get(group, 1.0)
        total += capacitance
        moved = -capacitance if control.startswith("dn") else capacitance
        lines.append(f"moved_{control} = {moved:.6e}")
    lines.insert(1, f"total_f = {total:.6e}")
    return "Doing analysis\n" + "\n".join(lines) + "\n"


def test_ideal_array_has_no_error():
    capacitance, error, coupling, lsb, others = weights.weights(weights.read(deck_output()))
    assert lsb == pytest.approx(UNIT, rel=1e-6)
    assert capacitance["V7"] == pytest.approx(128 * UNIT, rel=1e-6)
    assert max(abs(value) for value in error.values()) < 1e-5
    assert coupling["G3"] == pytest.approx(0.0, abs=1e-20)
    assert others == pytest.approx(20e-15, rel=1e-4)


def test_heavy_msb_reads_as_its_excess():
    # V7 one unit heavy: +1 unit on 511 moves the LSB by 1/511
    _, error, coupling, lsb, _ = weights.weights(weights.read(deck_output(scale={"V7": 129 / 128})))
    assert lsb == pytest.approx(UNIT * 512 / 511, rel=1e-6)
    assert error["V7"] == pytest.approx(129 * 511 / 512 - 128, abs=1e-4)
    assert error["V6"] == pytest.approx(64 * 511 / 512 - 64, abs=1e-4)
    assert coupling["V7"] == pytest.approx(UNIT, rel=1e-4)
    assert weights.worst(error) == ("V7", pytest.approx(error["V7"]))


def test_light_group_has_negative_error_and_worst_picks_magnitude():
    scale = {"G1": 0.5, "G6": 1.0015}
    _, error, _, _, _ = weights.weights(weights.read(deck_output(scale=scale)))
    assert error["G1"] < -0.99
    assert weights.worst(error)[0] == "G1"
    # both orders of unequal errors
    assert weights.worst({"A": 0.3, "B": -0.5})[0] == "B"
    assert weights.worst({"A": -0.5, "B": 0.3})[0] == "A"


def test_group_with_no_unit_reads_its_whole_weight_as_error():
    # G6's units hung on G5: its switch moves nothing, G5's moves 96 units
    scale = {"G6": 0.0, "G5": 3.0}
    _, error, _, _, _ = weights.weights(weights.read(deck_output(scale=scale)))
    assert error["G6"] == pytest.approx(-64.0, abs=1e-3)
    assert error["G5"] == pytest.approx(64.0, abs=1e-3)


def test_swapped_sign_fails():
    text = deck_output().replace("moved_dn4 = -", "moved_dn4 = ")
    with pytest.raises(weights.WeightError, match="V4"):
        weights.weights(weights.read(text))


def test_missing_group_fails():
    text = "\n".join(line for line in deck_output().splitlines() if not line.startswith("moved_up0"))
    with pytest.raises(weights.WeightError, match="moved_up0"):
        weights.weights(weights.read(text))


def test_garbled_value_fails():
    with pytest.raises(weights.WeightError):
        weights.read(deck_output().replace("unit_f = 6.300000e-15", "unit_f = 6.3e-15fF"))


def test_repeated_name_fails():
    with pytest.raises(weights.WeightError, match="twice"):
        weights.read(deck_output() + "moved_dn7 = -1e-12\n")
