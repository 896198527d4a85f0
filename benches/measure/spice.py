# ---------------------------------------------------------------------------
# spice.py  Cells of the benches, taken from the signoff netlist
# ---------------------------------------------------------------------------

import re
from dataclasses import dataclass, field
from pathlib import Path


# Column and row of the core's far cell, whose extraction the benches take as
# the drawn cell: farthest from the row decoder and from the column gates
FAR_CELL = (15, 15)


class NetlistError(Exception):
    pass


@dataclass
class Subckt:
    name: str
    ports: list
    lines: list


@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    params: dict = field(default_factory=dict)
    owner: str = ""             # the instance it was flattened from, if any

    @property
    def pmos(self):
        return "pfet" in self.model

    @property
    def size(self):
        return self.model, float(self.params["w"]), float(self.params["l"])

    def line(self, name=None, gate=None, scale=1.0, nets=None):
        """The device as an X line; scale multiplies its width and junctions."""
        rename = nets or {}
        terminals = [rename.get(net, net) for net in (self.drain, gate or self.gate, self.source, self.bulk)]
        params = dict(self.params)
        for key in ("w", "ad", "as", "pd", "ps"):
            if key in params:
                params[key] = f"{float(params[key]) * scale:.5g}"
        text = " ".join(f"{key}={value}" for key, value in params.items())
        return f"{name or self.name} {' '.join(terminals)} {self.model} {text}"


# ===========================================================================
# Reading
# ===========================================================================
def joined(text):
    """Lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subckts(text):
    """Every subcircuit of a netlist by its lower-case name."""
    found = {}
    current = None
    for line in joined(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            current = Subckt(words[1], [word for word in words[2:] if "=" not in word], [])
        elif head == ".ends":
            if current is None:
                raise NetlistError(f"'{line}' closes no subcircuit")
            found[current.name.lower()] = current
            current = None
        elif current is not None:
            current.lines.append(line)
    if current is not None:
        raise NetlistError(f"subcircuit {current.name} is not closed")
    return found


def device(line):
    words = line.split()
    if len(words) < 6 or not words[5].lower().startswith("sky130_fd_pr__"):
        return None
    params = dict(word.split("=", 1) for word in words[6:])
    return Device(words[0], *words[1:5], words[5], params)


def cell_text(subcircuits, names):
    """The named subcircuits as text, to include in a deck."""
    lines = []
    for name in names:
        if name.lower() not in subcircuits:
            raise NetlistError(f"the netlist has no subcircuit {name}")
        block = subcircuits[name.lower()]
        lines.append(f".subckt {block.name} {' '.join(block.ports)}")
        lines += block.lines
        lines.append(f".ends {block.name}")
    return "\n".join(lines) + "\n"


# ===========================================================================
# The cell, flattened
# ===========================================================================
def flat(subcircuits, name):
    """Devices of a subcircuit with its own instances flattened.

    An inner net of an instance XL is named xl_NET, as Magic names it.
    """
    block = subcircuits[name.lower()]
    devices = []
    for line in block.lines:
        found = device(line)
        if found:
            devices.append(found)
            continue
        words = line.split()
        if not words[0].lower().startswith("x"):
            continue
        child = subcircuits.get(words[-1].lower())
        if child is None:
            raise NetlistError(f"{name} instantiates {words[-1]}, which the netlist lacks")
        connection = dict(zip([port.lower() for port in child.ports], words[1:-1]))
        for inner in flat(subcircuits, child.name):
            nets = []
            for net in (inner.drain, inner.gate, inner.source, inner.bulk):
                nets.append(connection.get(net.lower(), f"{words[0].lower()}_{net}"))
            devices.append(Device(inner.name, *nets, inner.model, dict(inner.params), words[0].lower()))
    return devices


# ===========================================================================
# The drawn cell
# ===========================================================================
def terminal_key(model, gate, drain, source):
    """A device's kind and nets, with drain and source in either order."""
    return model.lower(), gate.lower(), tuple(sorted((drain.lower(), source.lower())))


def drawn_cell(core, schematic, column, row):
    """The cell (row, column) of the extracted core: the schematic's devices
    matched to the extracted ones by their nets, with the extracted geometry,
    and every capacitor on its inner nets.

    Returns the devices under schematic names and capacitors as (node, other,
    farads), with the cell's nets named as the ports of krill_bitcell.
    """
    prefix = f"xc{column}_xr{row}_"
    ports = {f"wl{row}": "WL", f"rwl{row}": "RWL", f"ws{column}": "WS", f"wsdn{column}": "WSDN",
             f"wbl{column}": "WBL", f"rbl{column}": "RBL", "vdda": "VDDA", "vss": "VSS"}

    def local(net):
        lower = net.lower()
        if lower.startswith(prefix):
            return lower[len(prefix):]
        return ports.get(lower)

    extracted = []
    capacitors = []
    for line in core.lines:
        found = device(line)
        if found:
            nets = [local(net) for net in (found.drain, found.gate, found.source)]
            if any(net and net not in ports.values() for net in nets):
                extracted.append((found, nets))
            continue
        words = line.split()
        if words[0].upper().startswith("C") and len(words) >= 4:
            first, second = local(words[1]), local(words[2])
            inner = [net for net in (first, second) if net and net not in ports.values()]
            if inner:
                other = second if first in inner else first
                capacitors.append((inner[0], other or "VSS", float(words[3])))

    # Fingers of one device share their nets, so equal keys pair in order.
    pool = {}
    for found, nets in extracted:
        drain, gate, source = (net or "" for net in nets)
        pool.setdefault(terminal_key(found.model, gate, drain, source), []).append((found, nets))
    matched = []
    for item in schematic:
        hits = pool.get(terminal_key(item.model, item.gate, item.drain, item.source))
        if not hits:
            raise NetlistError(f"no extracted device of cell {prefix[:-1]} matches {item.name}")
        found, nets = hits.pop(0)
        geometry = {name: found.params[name] for name in ("w", "l", "ad", "as", "pd", "ps") if name in found.params}

        # Magic may list drain and source the other way round, and each
        # junction must stay with its own net.
        if (nets[0] or "").lower() != item.drain.lower():
            for drain_key, source_key in (("ad", "as"), ("pd", "ps")):
                if drain_key in geometry and source_key in geometry:
                    geometry[drain_key], geometry[source_key] = geometry[source_key], geometry[drain_key]
        matched.append(Device(item.name, item.drain, item.gate, item.source, item.bulk, item.model, geometry,
                              item.owner))
    if any(pool.values()):
        raise NetlistError(f"cell {prefix[:-1]} has extracted devices that no schematic device matches")
    return matched, capacitors


# ===========================================================================
# Writing
# ===========================================================================
def offset_name(item, prefix="d"):
    """The parameter of a device's gate source: XMNA gives dmna."""
    return prefix + re.sub(r"^x", "", item.name.lower())


def moved(name, ports, devices, capacitors=(), prefix="d"):
    """A subcircuit whose every device has a source in series with its gate.

    Each source's value is a parameter, zero unless the instance sets it.
    """
    names = [offset_name(item, prefix) for item in devices]
    lines = [f".subckt {name} {' '.join(ports)} " + " ".join(f"{param}=0" for param in names)]
    for item, param in zip(devices, names):
        gate = f"g_{param}"
        lines.append(f"v{param} {gate} {item.gate} dc {{{param}}}")
        lines.append(item.line(gate=gate))
    lines += capacitor_lines(ports, devices, capacitors)
    lines.append(f".ends {name}")
    return lines


def plain(name, ports, devices, capacitors):
    """A subcircuit of the devices as they are, with their capacitors."""
    lines = [f".subckt {name} {' '.join(ports)}"]
    lines += [item.line() for item in devices]
    lines += capacitor_lines(ports, devices, capacitors)
    lines.append(f".ends {name}")
    return lines


def capacitor_lines(ports, devices, capacitors):
    """Capacitors to nets that are neither ports nor the devices' own nets go
    to the last port, ground."""
    inner = {net for item in devices for net in (item.drain, item.gate, item.source)}
    lines = []
    for index, (node, other, farads) in enumerate(capacitors):
        if other not in ports and other not in inner:
            other = ports[-1]
        lines.append(f"c{index} {node} {other} {farads:.5g}")
    return lines


def lumped(name, ports, devices, count):
    """count cells as one, each access device count times as wide, their
    stored node tied to the port QR. The cross-coupled pair is left out, so
    the rows a deck does not use add no latch to its operating point."""
    access = [item for item in devices if not item.owner]
    lines = [f".subckt {name} {' '.join(ports)} QR"]
    lines += [item.line(scale=count, nets={"q": "QR"}) for item in access]
    lines.append(f".ends {name}")
    return lines


def read_netlist(path):
    return subckts(Path(path).read_text(errors="replace"))
