import re
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import enob_decks  # noqa: E402
from measure import model_params, weights  # noqa: E402

SCHEMATIC = "\n".join((ROOT / "cells" / name).read_text()
                      for name in ("cdac_array.spice", "dac_switch.spice", "cdac.spice"))
PORTS = "TOP VREF VDD VSS DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0 DNU UP7 UP6 UP5 UP4 UP3 UP2 UP1 UP0"


def array_units(text):
    body = re.search(r"(?ims)^\.subckt\s+cdac_array\b.*?^\.ends", text).group(0)
    return [line.split() for line in body.splitlines() if "cap_cmim" in line]


def test_schematic_groups_typed_out_unit_by_unit():
    units = array_units(enob_decks.units_netlist(SCHEMATIC))
    assert len(units) == 512
    assert not any(field.lower().startswith("m=") for line in units for field in line)
    assert len({line[0] for line in units}) == 512
    by_net = {}
    for line in units:
        by_net[line[2]] = by_net.get(line[2], 0) + 1
    assert by_net["V7"] == 128 and by_net["G6"] == 64 and by_net["V0"] == 1
    assert by_net["C0"] == 1 and by_net["Z"] == 1


def test_rest_of_the_schematic_unchanged():
    typed = enob_decks.units_netlist(SCHEMATIC)
    for name in ("cdac", "dac_switch_v", "dac_switch_g"):
        pattern = rf"(?ims)^\.subckt\s+{name}\b.*?^\.ends[^\n]*"
        assert re.search(pattern, typed).group(0) == re.search(pattern, SCHEMATIC).group(0)


def test_multiplier_on_a_continuation_line():
    text = SCHEMATIC.replace("XCV6 TOP V6 cap_cmim w=2.0u l=2.0u m=64",
                             "XCV6 TOP V6 cap_cmim w=2.0u\n+ l=2.0u m=64")
    units = array_units(enob_decks.units_netlist(text))
    assert len(units) == 512
    assert sum(1 for line in units if line[2] == "V6") == 64


def test_flat_extracted_cell_comes_back_as_it_is():
    flat = (f".subckt cdac {PORTS}\n"
            + "".join(f"X{index} TOP V7 cap_cmim l=2u w=2u\n" for index in range(4))
            + "C0 TOP VSS 1.2e-15\n.ends\n")
    assert enob_decks.units_netlist(flat) == flat


def test_netlist_without_cdac_fails():
    with pytest.raises(enob_decks.SimulationError):
        enob_decks.units_netlist(SCHEMATIC.replace(".subckt cdac TOP", ".subckt cdac_side TOP"))


# A stand-in for the cdac cell, of plain capacitors and 1 ohm switches: each group's bottom plate at
# VREF or VSS by its input, Z to VSS, and static coupling from TOP to VSS, VDD and VREF.
UNIT = 6.0e-15
STATIC = {"VSS": 4e-15, "VDD": 2e-15, "VREF": 1e-15}


def stand_in_groups(scale):
    groups = {group: units * UNIT * scale * (1 + 0.01 * index)
              for index, (_, group, units) in enumerate(weights.GROUPS)}
    groups["Z"] = scale * (UNIT + sum(STATIC.values()))
    return groups


def stand_in_cell():
    lines = [f".subckt cdac {PORTS} scale=1"]
    for index, (control, group, units) in enumerate(weights.GROUPS):
        low, high = ("VREF", "VSS") if control.startswith("dn") else ("VSS", "VREF")
        pin = control.upper()
        lines += [
            f"C{group} TOP B{group} {{{units * UNIT * (1 + 0.01 * index):.6e} * scale}}",
            f"BL{group} B{group} {low} i = v(B{group}, {low}) * (v({pin}) < 0.6 ? 1 : 1e-12)",
            f"BH{group} B{group} {high} i = v(B{group}, {high}) * (v({pin}) > 0.6 ? 1 : 1e-12)",
        ]
    lines.append(f"CZ TOP VSS {{{UNIT:.6e} * scale}}")
    lines += [f"CS{rail} TOP {rail} {{{value:.6e} * scale}}" for rail, value in STATIC.items()]
    lines += [".ends cdac", ""]
    return "\n".join(lines)


def test_stand_in_cell_read_back_by_side(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.2\n.param vref=1.0\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(stand_in_cell())
    deck = enob_decks.arrays_deck(header, netlist)
    # the N side 1.5 times the P side, so a swapped side is seen
    deck = re.sub(r"(?m)^(XDACN .* cdac)$", r"\1 scale=1.5", deck)
    assert "scale=1.5" in deck
    found = model_params.array_groups(enob_decks.run(deck, tmp_path, "arrays"))
    for side, scale in (("p", 1.0), ("n", 1.5)):
        for group, value in stand_in_groups(scale).items():
            assert found[side][group] == pytest.approx(value, rel=2e-4), (side, group)
