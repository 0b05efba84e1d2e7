import re
from dataclasses import dataclass, field
from pathlib import Path


class NetlistError(ValueError):
    pass


@dataclass(frozen=True)
class Element:
    name: str
    nodes: list
    cell: str = None                            # None for a primitive element
    params: dict = field(default_factory=dict)

    def __iter__(self):
        return iter((self.name, self.nodes, self.cell))


@dataclass(frozen=True)
class Device:
    path: str                                   # flattened instance name, as ngspice writes it
    cell: str
    terminals: dict                             # port name of the device model -> flattened net
    params: dict


# Port order of the kit devices that the benches look for
DEVICE_PORTS = {
    "npn13g2": ("c", "b", "e", "bn"),
    "sg13_lv_nmos": ("d", "g", "s", "b"),
    "sg13_lv_pmos": ("d", "g", "s", "b"),
}
KIT_PASSIVES = {"rppd", "rsil", "rhigh", "cap_cmim", "cap_rfcmim"}
GROUND = {"0"}


def _logical_lines(path, seen):
    path = Path(path).resolve()
    if path in seen:
        return
    seen.add(path)
    text = path.read_text()
    lines = []
    for raw in text.splitlines():
        line = re.split(r";|\s\$", raw)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    for line in lines:
        words = line.split()
        if words[0].lower() == ".include":
            yield from _logical_lines(path.parent / words[1].strip("'\""), seen)
        else:
            yield line


def logical_lines(*paths):
    """Lines of the files and all they include, with continuations joined and comments dropped."""
    seen = set()
    for path in paths:
        yield from _logical_lines(path, seen)


def read_subckts(*paths):
    """Each .subckt of the files and all they include: {name: (ports, [Element])}."""
    subckts = {}
    current = None
    for line in logical_lines(*paths):
        words = [word for word in line.split() if "=" not in word]
        params = dict(word.lower().split("=", 1) for word in line.split() if "=" in word)
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1].lower()
            subckts[current] = ([word.lower() for word in words[2:]], [])
        elif keyword == ".ends":
            current = None
        elif current and keyword.startswith("x"):
            subckts[current][1].append(Element(keyword, [word.lower() for word in words[1:-1]],
                                               words[-1].lower(), params))
        elif current and re.match(r"[a-z]", keyword):
            subckts[current][1].append(Element(keyword, [word.lower() for word in words[1:3]]))
    return subckts


def instances(subckts, parent, cell):
    """Instances of cell inside parent, as (name, nodes)."""
    if parent not in subckts:
        raise NetlistError(f"no subcircuit '{parent}'")
    found = [(name, nodes) for name, nodes, kind in subckts[parent][1] if kind == cell]
    if not found:
        raise NetlistError(f"'{parent}' holds no instance of '{cell}'")
    return found


def only_instance(subckts, parent, cell):
    found = instances(subckts, parent, cell)
    if len(found) != 1:
        raise NetlistError(f"'{parent}' holds {len(found)} instances of '{cell}', expected one")
    return found[0][0]


# FLATTENING
def port_nets(subckts, cell, nodes):
    """{port name: node} of one instance, refusing a count that does not match the .subckt line."""
    if cell not in subckts:
        raise NetlistError(f"no subcircuit '{cell}'")
    ports = subckts[cell][0]
    if len(ports) != len(nodes):
        raise NetlistError(f"an instance of '{cell}' has {len(nodes)} nodes for "
                           f"{len(ports)} ports ({' '.join(ports)})")
    return dict(zip(ports, nodes))


def devices(subckts, cell, path, nodes):
    """Every kit device below an instance of cell named path whose ports sit on nodes.

    Nets are named as ngspice names them after flattening: a port takes the
    parent's net, ground stays 0 and any other net is prefixed by its path.
    """
    outside = port_nets(subckts, cell, nodes)

    def net(local):
        if local in outside:
            return outside[local]
        if local in GROUND:
            return local
        return f"{path}.{local}"

    for element in subckts[cell][1]:
        if element.cell is None or element.cell in KIT_PASSIVES:
            continue
        nets = [net(node) for node in element.nodes]
        name = f"{path}.{element.name}"
        if element.cell in subckts:
            yield from devices(subckts, element.cell, name, nets)
        elif element.cell in DEVICE_PORTS:
            ports = DEVICE_PORTS[element.cell]
            if len(ports) != len(nets):
                raise NetlistError(f"{name}: {element.cell} takes {len(ports)} nodes, "
                                   f"found {len(nets)}")
            yield Device(name, element.cell, dict(zip(ports, nets)), element.params)
        else:
            raise NetlistError(f"{name}: no subcircuit or kit device '{element.cell}'")


# LOOP PROBES
def probe_emitter(text, cell, device, probe, name):
    """Netlist text with a loop probe at the emitter of one device inside cell.

    The device's emitter moves to a new net, probe. A 0 V source vprobe_NAME
    joins it to the old emitter net, and a 0 A source iprobe_NAME draws from
    that net to the cell's gnd port. Continuation lines are joined and
    comments dropped.
    """
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    inside, ports, found, out = False, [], 0, []
    for line in lines:
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            inside = words[1].lower() == cell
            ports = [word.lower() for word in words[2:] if "=" not in word]
        elif inside and keyword == ".ends":
            if "gnd" not in ports:
                raise NetlistError(f"'{cell}' has no gnd port for the probe's current source")
            if found != 1:
                raise NetlistError(f"expected one '{device}' in '{cell}', found {found}")
            out += [f"vprobe_{name} {probe} {emitter} 0", f"iprobe_{name} {emitter} gnd 0"]
            inside = False
        elif inside and keyword == device:
            nodes = [index for index, word in enumerate(words[1:], 1) if "=" not in word]
            if len(nodes) != 5 or words[nodes[-1]].lower() != "npn13g2":
                raise NetlistError(f"{cell}.{device} is not an npn13G2 instance")
            emitter = words[nodes[2]]
            if emitter.lower() == probe:
                raise NetlistError(f"{cell}.{device}: its emitter is already on {probe}")
            words[nodes[2]] = probe
            line = " ".join(words)
            found += 1
        out.append(line)
    if found != 1:
        raise NetlistError(f"expected one '{device}' in '{cell}', found {found}")
    return "\n".join(out) + "\n"
