# Flat LCB netlists

import re
from dataclasses import dataclass, replace
from pathlib import Path

from bench import BenchError

PORTS = ("clk", "y", "vddh", "vddl", "vss")
MOS = re.compile(r"nmos|pmos", re.I)

# Element letters kept as they are: passives, sources and controlled sources
KEPT = set("cdlrvibefghk")


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    rest: tuple

    @property
    def pmos(self):
        return "pmos" in self.model.lower()

    def touches(self, net):
        return net.lower() in (self.drain.lower(), self.source.lower())

    def other(self, net):
        """The channel terminal that is not net."""
        return self.source if self.drain.lower() == net.lower() else self.drain

    def line(self):
        return " ".join([self.name, self.drain, self.gate, self.source, self.body, self.model, *self.rest])


@dataclass(frozen=True)
class Cell:
    name: str
    ports: tuple
    devices: tuple
    others: tuple

    def pulled_up(self, supply):
        """Nets that a PMOS connects to supply, as lower-case names."""
        supply = supply.lower()
        found = {device.other(supply).lower() for device in self.devices if device.pmos and device.touches(supply)}
        return sorted(found - {supply})

    def text(self, name=None):
        """The subcircuit, renamed where a name is given."""
        name = name or self.name
        lines = [f"* {name}, written by the LCB benches from {self.name}", f".subckt {name} " + " ".join(self.ports)]
        lines += [device.line() for device in self.devices] + list(self.others) + [f".ends {name}"]
        return "\n".join(lines) + "\n"

    def write(self, path, name=None):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(self.text(name))
        return path


def logical_lines(text):
    """Lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise BenchError(f"the netlist continues a line that does not exist: {line!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return [re.split(r"\s[$;]", line)[0].strip() for line in lines]


def read(path, cell, wanted=PORTS):
    """The named subcircuit of a flat netlist, which must have the wanted ports; any line it can't place fails."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"the netlist {path} is missing; signoff extract writes build/extracted/{cell}.spice")
    inside, ports, devices, others = False, None, [], []
    for line in logical_lines(path.read_text()):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            inside, ports = True, tuple(words[2:])
            continue
        if not inside:
            continue
        if keyword == ".ends":
            break
        letter = keyword[0]
        if letter in "xm":
            model = words[5] if len(words) >= 6 else ""
            if not MOS.search(model) or "=" in model:
                raise BenchError(f"{path} is not a flat netlist of MOS devices: {line!r}")
            devices.append(Device(*words[:6], tuple(words[6:])))
        elif letter in KEPT or letter == ".":
            others.append(line)
        else:
            raise BenchError(f"can't read the line {line!r} of {path}")
    else:
        if not inside:
            raise BenchError(f"{path} holds no subcircuit {cell}")
        raise BenchError(f"the subcircuit {cell} in {path} has no .ends")
    if not devices:
        raise BenchError(f"the subcircuit {cell} in {path} holds no devices")
    named = [port.lower() for port in ports]
    if missing := [port for port in wanted if port not in named]:
        raise BenchError(f"the subcircuit {cell} in {path} has no port {missing[0].upper()}")
    return Cell(cell, ports, tuple(devices), tuple(others))


def split(cell, drains, supply, new):
    """A copy whose PMOS between supply and any of drains take their supply terminal from a new port."""
    drains = {net.lower() for net in drains}
    devices, moved = [], 0
    for device in cell.devices:
        if device.pmos and device.touches(supply) and device.other(supply).lower() in drains:
            if device.drain.lower() == supply.lower():
                device = replace(device, drain=new)
            else:
                device = replace(device, source=new)
            moved += 1
        devices.append(device)
    if not moved:
        raise BenchError(f"{cell.name} has no PMOS from {supply} to {' or '.join(sorted(drains))}")
    return replace(cell, devices=tuple(devices), ports=(*cell.ports, new))


def tied_off(cell, node):
    """A copy in which every device with a channel terminal on node has its gate on its other terminal, and node is a port."""
    devices, tied = [], 0
    for device in cell.devices:
        if device.touches(node):
            device = replace(device, gate=device.other(node))
            tied += 1
        devices.append(device)
    if not tied:
        raise BenchError(f"no channel of {cell.name} touches {node}")
    ports = cell.ports if node.lower() in [port.lower() for port in cell.ports] else (*cell.ports, node)
    return replace(cell, devices=tuple(devices), ports=ports)


def renamed(cell, nets):
    """A copy with each net named in nets, by lower-case name, under its new name, ports included."""
    def new(net):
        return nets.get(net.lower(), net)
    devices = tuple(replace(device, drain=new(device.drain), gate=new(device.gate), source=new(device.source), body=new(device.body))
                    for device in cell.devices)
    if cell.others:
        raise BenchError(f"{cell.name} holds lines other than MOS devices, which can't be renamed: {cell.others[0]!r}")
    return replace(cell, ports=tuple(new(port) for port in cell.ports), devices=devices)


def instance(name, cell, subckt, nets):
    """An instance line that maps each port, by lower-case name, to a net of the testbench."""
    try:
        mapped = [nets[port.lower()] for port in cell.ports]
    except KeyError as error:
        raise BenchError(f"the testbench gives no net for port {error.args[0]} of {cell.name}") from None
    return " ".join([name, *mapped, subckt])
