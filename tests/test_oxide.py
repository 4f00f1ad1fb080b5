import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure import oxide  # noqa: E402

CELL = """* two devices between ports and one inner node
.subckt pair IN OUT G VDD VSS
XN1 IN G MID VSS sg13_lv_nmos w=1u l=0.13u
+ ng=1
XP1 OUT G MID VDD sg13_lv_pmos w=1u l=0.13u
.ends pair
"""
DECK = "XA a b g vdd 0 pair\nXB c d g vdd 0 pair\n"
T = np.linspace(0.0, 1e-9, 11)


def columns(a=0.0, b=0.0, c=0.0, d=0.0, g=0.0, mid_a=0.0, mid_b=0.0):
    flat = lambda value: np.full_like(T, value) if np.isscalar(value) else np.asarray(value)
    return {"time": T, "v(vdd)": flat(1.2), "v(a)": flat(a), "v(b)": flat(b),
            "v(c)": flat(c), "v(d)": flat(d), "v(g)": flat(g),
            "v(xa.mid)": flat(mid_a), "v(xb.mid)": flat(mid_b)}


def worst(cols):
    return oxide.worst(cols, cols["v(vdd)"], CELL, "pair", DECK)


def test_devices_and_continuation():
    ports, mos = oxide.devices(CELL, "pair")
    assert ports == ["in", "out", "g", "vdd", "vss"]
    assert mos[0] == ("xn1", {"d": "in", "g": "g", "s": "mid", "b": "vss", "type": "n"})
    assert mos[1][1]["type"] == "p"


def test_known_gate_to_source_peak():
    # gate pulse to 1.5 V for one sample, A's inner node at 0: 300 mV above VDD at 0.5 ns
    g = np.zeros_like(T)
    g[5] = 1.5
    excess, instance, device, terminal, index = worst(columns(g=g, a=0.6, b=0.6, c=0.6, d=0.6, mid_b=0.6))
    assert excess == pytest.approx(0.3)
    assert (instance, device, terminal, index) == ("xa", "xn1", "s", 5)


@pytest.mark.parametrize("first,second", [(1.4, 1.3), (1.3, 1.4)])
def test_worst_in_both_orders(first, second):
    # the drain of XN1 in instance A, then in B, carries the larger step below the gate
    g = np.full_like(T, 1.2)
    cols = columns(g=g, a=1.2 - first, c=1.2 - second, b=1.2, d=1.2, mid_a=1.2, mid_b=1.2)
    excess, instance, device, terminal, _ = worst(cols)
    assert excess == pytest.approx(max(first, second) - 1.2)
    assert instance == ("xa" if first > second else "xb")
    assert (device, terminal) == ("xn1", "d")


def test_bulk_counts_only_on_the_accumulation_side():
    # every node at 1.5 V: the NMOS gate stands 1.5 V above its bulk at VSS (inversion
    # side, not counted); the PMOS gate stands 0.3 V above its bulk at VDD (counted)
    high = columns(g=1.5, a=1.5, b=1.5, c=1.5, d=1.5, mid_a=1.5, mid_b=1.5)
    excess, _, device, terminal, _ = worst(high)
    assert (device, terminal) == ("xp1", "b")
    assert excess == pytest.approx(0.3 - 1.2)
    # every node at -0.2 V: the NMOS bulk stands 0.2 V above its gate (counted); the
    # PMOS gate stands 1.4 V below its bulk (inversion side, not counted)
    low = columns(g=-0.2, a=-0.2, b=-0.2, c=-0.2, d=-0.2, mid_a=-0.2, mid_b=-0.2)
    excess, _, device, terminal, _ = worst(low)
    assert (device, terminal) == ("xn1", "b")
    assert excess == pytest.approx(0.2 - 1.2)


def test_missing_waveform_fails():
    cols = columns()
    del cols["v(xb.mid)"]
    with pytest.raises(oxide.OxideError):
        worst(cols)


def test_no_instance_fails():
    with pytest.raises(oxide.OxideError):
        oxide.worst(columns(), columns()["v(vdd)"], CELL, "pair", "XA a b g vdd 0 other\n")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "nodes.txt"
    path.write_text("time v(a)\n0 0.1\n1e-9 garbled\n")
    with pytest.raises(ValueError):
        oxide.read(str(path))


def test_headerless_file_fails(tmp_path):
    path = tmp_path / "nodes.txt"
    path.write_text("0 0.1\n1e-9 0.2\n")
    with pytest.raises(oxide.OxideError):
        oxide.read(str(path))
