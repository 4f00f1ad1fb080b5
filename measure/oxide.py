"""Largest voltage across a MOS gate oxide, above the supply, from saved node voltages."""
import numpy as np

from measure.startup import read_columns

TERMINALS = ("d", "g", "s", "b")


class OxideError(ValueError):
    pass


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise OxideError("continuation line with nothing before it")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def devices(cell_text, subckt):
    """Ports of `subckt` and its MOS devices as (name, {d, g, s, b: node})."""
    ports, found, inside = None, [], False
    for line in _logical_lines(cell_text):
        fields = line.split()
        word = fields[0].lower()
        if word == ".subckt" and len(fields) > 1 and fields[1].lower() == subckt.lower():
            ports = [node.lower() for node in fields[2:] if "=" not in node]
            inside = True
        elif word == ".ends" and inside:
            inside = False
        elif inside and word.startswith("x"):
            nodes = [field for field in fields[1:] if "=" not in field]
            if len(nodes) >= 5 and "mos" in nodes[-1].lower():
                if len(nodes) != 5:
                    raise OxideError(f"MOS line with {len(nodes) - 1} nodes: {line}")
                terminals = dict(zip(TERMINALS, (n.lower() for n in nodes[:4])))
                terminals["type"] = "p" if "pmos" in nodes[-1].lower() else "n"
                found.append((fields[0].lower(), terminals))
    if ports is None:
        raise OxideError(f"no subcircuit {subckt}")
    if not found:
        raise OxideError(f"no MOS device in {subckt}")
    return ports, found


def instances(deck_text, subckt):
    """Instances of `subckt` in a deck: {name: [port nodes]}."""
    found = {}
    for line in _logical_lines(deck_text):
        fields = [field for field in line.split() if "=" not in field]
        if fields[0].lower().startswith("x") and fields[-1].lower() == subckt.lower():
            found[fields[0].lower()] = [node.lower() for node in fields[1:-1]]
    if not found:
        raise OxideError(f"no instance of {subckt} in the deck")
    return found


def node_voltage(columns, node, instance=None, ports=None, nodes=None):
    """A node's waveform: ground, a port mapped to the deck's node, or an internal node."""
    if ports is not None and node in ports:
        node = nodes[ports.index(node)]
        instance = None
    if node in ("0", "gnd"):
        return None
    name = f"v({instance}.{node})" if instance else f"v({node})"
    if name not in columns:
        raise OxideError(f"no saved waveform {name}")
    return columns[name]


def worst(columns, supply, cell_text, subckt, deck_text):
    """(volts above the supply, instance, device, terminal, time index) of the worst oxide.

    columns maps saved vector names to arrays over one time axis; supply is the supply
    waveform on that axis. A device's oxide holds its gate-to-source and gate-to-drain
    voltages, and its gate-to-bulk voltage on the accumulation side (an NMOS gate below
    its bulk, a PMOS gate above). On the inversion side the channel, or the depletion
    layer below threshold, stands between gate and bulk, so that side is not counted."""
    ports, mos = devices(cell_text, subckt)
    supply = np.asarray(supply, dtype=float)
    best = None
    for instance, nodes in sorted(instances(deck_text, subckt).items()):
        if len(nodes) != len(ports):
            raise OxideError(f"{instance} has {len(nodes)} nodes for {len(ports)} ports")
        for name, terminals in mos:
            gate = node_voltage(columns, terminals["g"], instance, ports, nodes)
            gate = np.zeros_like(supply) if gate is None else np.asarray(gate, dtype=float)
            for terminal in ("d", "s", "b"):
                other = node_voltage(columns, terminals[terminal], instance, ports, nodes)
                other = np.zeros_like(supply) if other is None else np.asarray(other, dtype=float)
                if terminal == "b":
                    across = (other - gate) if terminals["type"] == "n" else (gate - other)
                else:
                    across = np.abs(gate - other)
                excess = across - supply
                index = int(np.argmax(excess))
                if best is None or excess[index] > best[0]:
                    best = (float(excess[index]), instance, name, terminal, index)
    return best


def read(path):
    """All columns of an ngspice wrdata file with vector names."""
    with open(path) as handle:
        header = handle.readline().split()
    if not header or header[0].lower() != "time":
        raise OxideError(f"{path}: no header with time first")
    values = read_columns(path, header)
    return {name.lower(): column for name, column in zip(header, values)}
