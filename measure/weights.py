"""Capacitor array weights from the weights deck's printed capacitances."""
import re

# switch input, group and its units; a DN input discharges a v-bank group (or C0) from VREF,
# an UP input charges a g-bank group to VREF
GROUPS = ([(f"dn{bit}", f"V{bit}", 2 ** bit) for bit in range(7, -1, -1)] + [("dnu", "C0", 1)]
          + [(f"up{bit}", f"G{bit}", 2 ** bit) for bit in range(7, -1, -1)])
SWITCHED_UNITS = sum(units for _, _, units in GROUPS)
EMPTY_F = -1e-18
LINE = re.compile(r"^\s*([a-z0-9_]+)\s*=\s*(\S+)\s*$", re.I)


class WeightError(ValueError):
    pass


def read(text):
    """{name: value} of every 'name = number' line; a name printed twice is garbled."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match:
            continue
        name = match.group(1).lower()
        try:
            value = float(match.group(2))
        except ValueError:
            raise WeightError(f"{name}: '{match.group(2)}' is not a number") from None
        if name in found:
            raise WeightError(f"{name} printed twice")
        found[name] = value
    return found


def weights(values):
    """Each switched group's capacitance (F), error against its binary share (LSB), coupling
    beyond its units (F), the LSB (F), and TOP's other capacitance (F) with Z taken at one LSB.

    values: unit_f, total_f and moved_<input> for every switch input, as the deck prints them.
    A DN input's current leaves the VREF source, an UP input's joins it."""
    for name in ["unit_f", "total_f"] + [f"moved_{control}" for control, _, _ in GROUPS]:
        if name not in values:
            raise WeightError(f"{name} missing from the deck's output")
    capacitance = {}
    for control, group, _ in GROUPS:
        moved = values[f"moved_{control}"]
        capacitance[group] = -moved if control.startswith("dn") else moved
        # a switch that no unit hangs on reads about zero, which is an error of -N LSB
        if not capacitance[group] > EMPTY_F:
            raise WeightError(f"{group}: switch {control.upper()} moved {moved:g} F, not a capacitance of its sign")
    unit = values["unit_f"]
    if not unit > 0:
        raise WeightError(f"unit capacitance {unit:g} F")
    lsb = sum(capacitance.values()) / SWITCHED_UNITS
    error = {group: capacitance[group] / lsb - units for _, group, units in GROUPS}
    coupling = {group: capacitance[group] - units * unit for _, group, units in GROUPS}
    others = values["total_f"] - sum(capacitance.values()) - lsb
    return capacitance, error, coupling, lsb, others


def worst(error):
    """(group, error) of the largest error in magnitude."""
    if not error:
        raise WeightError("no group")
    group = max(error, key=lambda name: abs(error[name]))
    return group, error[group]
