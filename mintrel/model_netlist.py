import math
import re
from dataclasses import dataclass, field

MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")
RESISTOR_MODEL = "rppd"
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
SIZE_TOLERANCE = 2e-3  # relative, drawn against schematic sizes


class NetlistError(ValueError):
    pass


def value(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?\w*", text.lower())
    if not match:
        raise NetlistError(f"{text!r} is not a size")
    return float(match[1]) * SCALE.get(match[2], 1.0)


# NETLIST READING

@dataclass
class Instance:
    name: str
    nets: list
    model: str
    parameters: dict


@dataclass
class Subcircuit:
    name: str
    ports: list
    elements: list = field(default_factory=list)


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def subcircuits(text):
    found, current = {}, None
    for line in logical_lines(text):
        words = line.lower().split()
        if words[0] == ".subckt":
            current = found[words[1]] = Subcircuit(words[1], [word for word in words[2:] if "=" not in word])
        elif words[0] == ".ends":
            current = None
        elif current is not None and words[0].startswith("x"):
            fixed = [word for word in words if "=" not in word]
            parameters = dict(word.split("=", 1) for word in words if "=" in word)
            current.elements.append(Instance(fixed[0], fixed[1:-1], fixed[-1], parameters))
    return found


# DEVICES

@dataclass
class Mos:
    name: str
    kind: str  # nmos or pmos
    drain: str
    gate: str
    source: str
    bulk: str
    w: float  # m, one finger group as drawn
    l: float
    fingers: int = 1

    @property
    def channel(self):
        return frozenset((self.drain, self.source))

    def signature(self):
        return self.kind, self.gate, self.channel, self.bulk


@dataclass
class Chain:
    """rppd segments in series, whose inner nets reach nothing else."""
    names: list
    ends: frozenset
    w: float
    lengths: list

    @property
    def l(self):
        return sum(self.lengths)


@dataclass
class Block:
    name: str
    ports: list
    mos: list
    chains: list


def devices(subcircuit):
    mos, segments = [], []
    for element in subcircuit.elements:
        if element.model in MOS_MODELS:
            if len(element.nets) != 4:
                raise NetlistError(f"{subcircuit.name} {element.name} has {len(element.nets)} terminals")
            drain, gate, source, bulk = element.nets
            fingers = int(round(value(element.parameters.get("ng", "1"))))
            mos.append(Mos(element.name, element.model.removeprefix("sg13_hv_"), drain, gate, source, bulk,
                           value(element.parameters["w"]), value(element.parameters["l"]), fingers))
        elif element.model == RESISTOR_MODEL:
            if len(element.nets) != 3:
                raise NetlistError(f"{subcircuit.name} {element.name} has {len(element.nets)} terminals")
            segments.append(element)

    # Chains: an inner net is no port and touches exactly two segment ends and no transistor.
    touching = {}
    for segment in segments:
        for net in segment.nets[:2]:
            touching.setdefault(net, []).append(segment.name)
    transistor_nets = {net for device in mos for net in (device.drain, device.gate, device.source, device.bulk)}
    inner = {net for net, names in touching.items()
             if net not in subcircuit.ports and net not in transistor_nets and len(names) == 2}

    parent = {segment.name: segment.name for segment in segments}

    def root(name):
        while parent[name] != name:
            parent[name] = parent[parent[name]]
            name = parent[name]
        return name

    for net in inner:
        first, second = touching[net]
        parent[root(first)] = root(second)

    members = {}
    for segment in segments:
        members.setdefault(root(segment.name), []).append(segment)
    chains = []
    for group in members.values():
        ends = [net for segment in group for net in segment.nets[:2] if net not in inner]
        widths = {value(segment.parameters["w"]) for segment in group}
        if len(widths) != 1:
            raise NetlistError(f"{subcircuit.name}: the chain of {', '.join(s.name for s in group)} mixes widths")
        if len(ends) != 2:
            raise NetlistError(f"{subcircuit.name}: the chain of {', '.join(s.name for s in group)} "
                               f"has ends {ends}")
        chains.append(Chain([segment.name for segment in group], frozenset(ends), widths.pop(),
                            [value(segment.parameters["l"]) for segment in group]))
    return mos, chains


def block(subcircuit):
    mos, chains = devices(subcircuit)
    return Block(subcircuit.name, subcircuit.ports, mos, chains)


def dummy(device):
    """A MOS whose gate and channel sit on one net carries nothing."""
    return len({device.drain, device.gate, device.source}) == 1


# DRAWN AGAINST SCHEMATIC

def close(drawn, schematic):
    return math.isclose(drawn, schematic, rel_tol=SIZE_TOLERANCE)


def match(drawn, schematic):
    """Schematic name of every drawn MOS and chain, found by type, nets and size.

    Each drawn finger must fit exactly one schematic device, and the fingers of one schematic
    device must add up to its width, or the model would weigh a device that it cannot place.
    """
    names = {}
    widths = {}
    for device in drawn.mos:
        if dummy(device):
            continue
        fits = [source for source in schematic.mos
                if source.signature() == device.signature() and close(device.l, source.l)
                and close(device.w / device.fingers, source.w / source.fingers)]
        if not fits:
            raise NetlistError(f"{drawn.name} {device.name} ({device.kind} w={device.w:g} l={device.l:g}, "
                               f"gate {device.gate}, channel {sorted(device.channel)}) matches no schematic device")
        # Repeated units (XMPO1 to XMPO15) are interchangeable, so the drawn fingers are shared out in turn.
        fits.sort(key=lambda source: widths.get(source.name, 0.0) / source.w)
        chosen = fits[0]
        names[device.name] = chosen.name
        widths[chosen.name] = widths.get(chosen.name, 0.0) + device.w
    for source in schematic.mos:
        if dummy(source):
            continue
        if not close(widths.get(source.name, 0.0), source.w):
            raise NetlistError(f"{drawn.name}: the fingers of {source.name} add up to "
                               f"{widths.get(source.name, 0.0):g} m, not {source.w:g} m")

    taken = set()
    for chain in drawn.chains:
        if len(chain.ends) == 1:
            continue
        fits = [source for source in schematic.chains if source.ends == chain.ends and close(chain.w, source.w)
                and close(chain.l, source.l) and source.names[0] not in taken]
        if not fits:
            raise NetlistError(f"{drawn.name}: the rppd chain {', '.join(chain.names)} between {sorted(chain.ends)} "
                               f"(w={chain.w:g} l={chain.l:g}) matches no schematic resistor")
        taken.add(fits[0].names[0])
        for name in chain.names:
            names[name] = fits[0].names[0]
    missing = [source.names[0] for source in schematic.chains if len(source.ends) == 2 and source.names[0] not in taken]
    if missing:
        raise NetlistError(f"{drawn.name}: no drawn chain for {', '.join(missing)}")
    return names
