# ============================================================================
# stress.py  --  terminal voltages of MOSFETs in a simulated netlist
# ============================================================================

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from simrot.measure import MeasureError

MOS_MODELS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p", "sg13_hv_nmos": "n", "sg13_hv_pmos": "p"}
TERMINALS  = ("d", "g", "s", "b")


@dataclass
class Subcircuit:
    ports: list
    lines: list


@dataclass
class Mosfet:
    name: str
    kind: str        # "n" or "p"
    nodes: tuple     # drain, gate, source, body as full node names


@dataclass
class Stress:
    volts: float
    volts_where: str
    forward: float
    forward_where: str


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

def _logical_lines(text):
    """Lines of a SPICE file with continuations joined and comments dropped."""
    lines = []
    for raw in text.split("\n"):
        line = raw.split("$")[0].split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise MeasureError("a continuation line opens the netlist")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def read_netlists(*paths):
    """Subcircuits of every file by lower-case name, and the top-level lines of all of them."""
    cells, top = {}, []
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise MeasureError(f"{path}: no such file")
        current = None
        for line in _logical_lines(path.read_text()):
            words = line.lower().split()
            if words[0] == ".subckt":
                if current is not None:
                    raise MeasureError(f"{path}: .subckt {words[1]} inside .subckt")
                ports = [word for word in words[2:] if "=" not in word]
                current = words[1]
                cells[current] = Subcircuit(ports, [])
            elif words[0] == ".ends":
                if current is None:
                    raise MeasureError(f"{path}: .ends with no .subckt")
                current = None
            elif current is not None:
                cells[current].lines.append(words)
            else:
                top.append(words)
        if current is not None:
            raise MeasureError(f"{path}: .subckt {current} has no .ends")
    return cells, top


def _instance(lines, name):
    for words in lines:
        if words[0] == name:
            return words
    return None


def resolve_path(cells, top, path):
    """Cell name and the node of each of its ports in the whole circuit, for an instance path such as xdut.xint."""
    names = path.lower().split(".")
    scope_lines, scope_map, prefix, cell = top, None, [], None
    for name in names:
        words = _instance(scope_lines, name)
        if words is None:
            raise MeasureError(f"no instance {name} in {'.'.join(prefix) or 'the top level'}")
        nodes = [word for word in words[1:] if "=" not in word]
        cell = nodes[-1]
        if cell not in cells:
            raise MeasureError(f"instance {'.'.join(prefix + [name])} of unknown subcircuit {cell}")
        ports = cells[cell].ports
        if len(nodes) - 1 != len(ports):
            raise MeasureError(f"instance {name} has {len(nodes) - 1} nodes, {cell} has {len(ports)} ports")
        outer = [_node(scope_map, prefix, node) for node in nodes[:-1]]
        scope_map = dict(zip(ports, outer))
        prefix = prefix + [name]
        scope_lines = cells[cell].lines
    return cell, scope_map, prefix


def _node(port_map, prefix, net):
    if port_map is not None and net in port_map:
        return port_map[net]
    if net in ("0", "gnd"):
        return "0"
    return ".".join(prefix + [net])


def mosfets(cells, top, path, gates=None):
    """MOSFETs of the cell at an instance path, as full node names, optionally only those whose gate net is listed."""
    cell, port_map, prefix = resolve_path(cells, top, path)
    found = []
    for words in cells[cell].lines:
        nodes = [word for word in words[1:] if "=" not in word]
        if len(nodes) != 5 or nodes[4] not in MOS_MODELS:
            continue
        if gates is not None and nodes[1] not in {gate.lower() for gate in gates}:
            continue
        full = tuple(_node(port_map, prefix, net) for net in nodes[:4])
        found.append(Mosfet(".".join(prefix + [words[0]]), MOS_MODELS[nodes[4]], full))
    if not found:
        raise MeasureError(f"no MOSFET in {path} ({cell}){' with the listed gates' if gates else ''}")
    return found


# ----------------------------------------------------------------------------
# Stress
# ----------------------------------------------------------------------------

def device_stress(devices, wave, start, stop):
    """Largest voltage between two terminals and largest junction forward bias of the devices in [start, stop]."""
    time = wave["time"]
    window = (time >= start) & (time <= stop)
    if window.sum() < 2:
        raise MeasureError(f"fewer than two points between {start:g} and {stop:g} s")

    def voltage(node):
        if node == "0":
            return np.zeros(int(window.sum()))
        key = f"v({node})"
        if key not in wave:
            raise MeasureError(f"no waveform {key}")
        return wave[key][window]

    result = Stress(-np.inf, "", -np.inf, "")
    for device in devices:
        volts = dict(zip(TERMINALS, (voltage(node) for node in device.nodes)))
        for index, first in enumerate(TERMINALS):
            for second in TERMINALS[index + 1:]:
                peak = float(np.abs(volts[first] - volts[second]).max())
                if peak > result.volts:
                    result.volts, result.volts_where = peak, f"{device.name} {first}{second}"
        for terminal in ("d", "s"):
            if device.kind == "n":
                bias = volts["b"] - volts[terminal]
            else:
                bias = volts[terminal] - volts["b"]
            peak = float(bias.max())
            if peak > result.forward:
                result.forward, result.forward_where = peak, f"{device.name} {terminal}b"
    return result
