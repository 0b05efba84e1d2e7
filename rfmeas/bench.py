import math
import os
import re
import subprocess
import sys
from pathlib import Path

from .netlist import NetlistError, devices, instances, logical_lines, port_nets, read_subckts

ROOT = Path(__file__).resolve().parents[1]


class SimulationError(RuntimeError):
    pass


# CORNER
class Corner:
    def __init__(self):
        names = {"header": "SIGNOFF_HEADER", "netlist": "SIGNOFF_NETLIST", "folder": "SIGNOFF_DIR",
                 "name": "SIGNOFF_CORNER", "vcc": "SIGNOFF_VDD", "vdd": "SIGNOFF_VDD_LOW",
                 "temp": "SIGNOFF_TEMP"}
        missing = [variable for variable in names.values() if not os.environ.get(variable)]
        if missing:
            sys.exit(f"not set: {', '.join(missing)} (run through signoff sim or signoff run)")
        for key, variable in names.items():
            setattr(self, key, os.environ[variable])
        self.seed = os.environ.get("SIGNOFF_SEED", "")
        self.folder = Path(self.folder)
        self.vcc = float(self.vcc)
        self.vdd = float(self.vdd)


# HIERARCHY
DUT_NODES = ["rf_in", "rf_outp", "rf_outn", "vcc", "vdd", "0", "iref", "en_d", "code5_d", "code4_d",
             "code3_d", "code2_d", "code1_d", "code0_d", "cmp_clk_d", "cmp"]
DOHERTY_NODES = ["rf_in", "rf_outp", "rf_outn", "vbias", "vcc", "0", "en"]


def leaf_netlists():
    """The leaf cells' netlists: the run's own under signoff, else xschem's and the kit's cells."""
    if os.environ.get("SIGNOFF_NETLIST"):
        return [Path(os.environ["SIGNOFF_NETLIST"])]
    found = sorted((ROOT / "build" / "xschem").glob("*.spice"))
    if not found:
        raise NetlistError("no leaf netlists in build/xschem (run make netlists)")
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref", "sg13g2_stdcell",
               "spice", "sg13g2_stdcell.spice")
    return found + [kit]


class Doherty:
    """Nets, probes and devices of one doherty instance, found from the netlists by port name."""

    def __init__(self, subckts, path, nodes):
        self.subckts = subckts
        self.doherty = path
        doherty_net = _scope(subckts, "doherty", path, nodes)
        self.ground = {node for node in subckts["doherty"][0] + ["0"] if doherty_net(node) == "0"}

        carrier = instances(subckts, "doherty", "carrier_core")
        auxiliary = instances(subckts, "doherty", "aux_core")
        if len(carrier) != 1 or len(auxiliary) != 1:
            raise NetlistError("doherty must hold one carrier_core and one aux_core")
        carrier_name, carrier_ports = carrier[0][0], port_nets(subckts, "carrier_core", carrier[0][1])
        aux_name, aux_ports = auxiliary[0][0], port_nets(subckts, "aux_core", auxiliary[0][1])
        self.carrier_path = f"{path}.{carrier_name}"
        self.aux_path = f"{path}.{aux_name}"

        self.vbias = doherty_net(aux_ports["vbias"])
        self.cascode_bases = [doherty_net(carrier_ports["cb"]), doherty_net(aux_ports["cb"])]

        carrier_out = [carrier_ports["outp"], carrier_ports["outn"]]
        self.carrier_nodes = [doherty_net(node) for node in carrier_out]
        self.carrier_currents = [self._currents_into(subckts, path, node, carrier_name)
                                 for node in carrier_out]

        aux_emitters = [node for port, node in aux_ports.items() if port.startswith("ve")]
        self.aux_emitter = self._return_current(subckts, path, aux_emitters, aux_name)
        carrier_emitters = [node for port, node in carrier_ports.items() if port.startswith("ve")]
        self.carrier_emitter = self._return_current(subckts, path, carrier_emitters, carrier_name)
        self.carrier_bias = f"{self.carrier_path}.bias"

        # DEVICES
        self._take_devices(devices(subckts, "doherty", path, nodes), "doherty")

        def core_groups(core, ports):
            emitters = {doherty_net(node) for port, node in ports.items() if port.startswith("ve")}
            outputs = {doherty_net(ports["outp"]), doherty_net(ports["outn"])}
            inside = [device for device in self.hbts if device.path.startswith(core + ".")]
            common_emitter = [device for device in inside if device.terminals["e"] in emitters]
            common_base = [device for device in inside if device.terminals["c"] in outputs]
            if not common_emitter or not common_base:
                raise NetlistError(f"{core}: no common-emitter or no common-base npn13G2 "
                                   f"found from its ve and out ports")
            return common_emitter, common_base

        self.carrier_ce, self.carrier_cb = core_groups(self.carrier_path, carrier_ports)
        self.aux_ce, self.aux_cb = core_groups(self.aux_path, aux_ports)
        self.carrier_bases = sorted({device.terminals["b"] for device in self.carrier_ce})

    @classmethod
    def alone(cls, cells, top=ROOT / "spice" / "doherty.sp", instance="xdut", nodes=DOHERTY_NODES):
        """The doherty instantiated at the top of a bench deck, with no other block of the IP."""
        return cls(read_subckts(*cells, top), instance, nodes)

    def _take_devices(self, found, cell):
        self.devices = list(found)
        self.hbts = [device for device in self.devices if device.cell == "npn13g2"]
        self.lv_mos = [device for device in self.devices if device.cell.startswith("sg13_lv_")]
        if not self.hbts:
            raise NetlistError(f"no npn13G2 in {cell}")

    @staticmethod
    def _series_resistor(subckts, cell, port):
        """The series resistor of a two-terminal lumped element, and the sign of the current into port."""
        ports, elements = subckts.get(cell, (None, None))
        resistors = [(name, nodes) for name, nodes, kind in elements or [] if name.startswith("r")]
        if ports is None or len(ports) != 2 or len(elements) != 2 or len(resistors) != 1 \
                or ports[1] not in resistors[0][1]:
            raise NetlistError(f"cannot probe the current of '{cell}': expected two ports "
                               f"and one element in series with a resistor")
        name, nodes = resistors[0]
        sign = 1 if nodes[1] == ports[1] else -1
        return name, sign if port == 0 else -sign

    def _currents_into(self, subckts, path, node, source):
        """(@ name, sign) pairs whose signed sum is the current leaving node toward its load."""
        probes = []
        for name, nodes, cell in subckts["doherty"][1]:
            if name == source or node not in nodes:
                continue
            if cell is None:
                raise NetlistError(f"element '{name}' at {node} is not a probed subcircuit")
            if cell in subckts and len(subckts[cell][0]) > 2:
                ports, children = subckts[cell]
                inner = ports[nodes.index(node)]
                for child, child_nodes, child_cell in children:
                    if inner in child_nodes:
                        resistor, sign = self._series_resistor(
                            subckts, child_cell, child_nodes.index(inner))
                        probes.append((f"@r.{path}.{name}.{child}.{resistor}[i]", sign))
            else:
                resistor, sign = self._series_resistor(subckts, cell, nodes.index(node))
                probes.append((f"@r.{path}.{name}.{resistor}[i]", sign))
        if not probes:
            raise NetlistError(f"nothing to probe at {path}.{node}")
        return probes

    def _return_current(self, subckts, path, emitters, source):
        """Probe of the one element that returns the emitter current of a core to ground.

        The walk follows two-terminal elements away from the emitter pins, so a
        per-side wiring estimate in front of a shared return is passed through.
        """
        frontier, reached, used, returns = list(emitters), set(emitters), {source}, []
        while frontier:
            node = frontier.pop()
            for name, nodes, cell in subckts["doherty"][1]:
                if name in used or node not in nodes:
                    continue
                used.add(name)
                if cell is None and name.startswith("c"):
                    continue
                if cell is None or len(nodes) != 2:
                    raise NetlistError(f"element '{name}' at emitter net {node} is not a "
                                       f"two-terminal wiring estimate")
                other = nodes[1 - nodes.index(node)]
                if other in self.ground:
                    returns.append((name, nodes, cell, node))
                elif other not in reached:
                    reached.add(other)
                    frontier.append(other)
        if len(returns) != 1:
            raise NetlistError(f"expected one return element from {' '.join(emitters)} to ground, "
                               f"found {len(returns)}")
        name, nodes, cell, node = returns[0]
        resistor, sign = self._series_resistor(subckts, cell, nodes.index(node))
        return [(f"@r.{path}.{name}.{resistor}[i]", sign)]


class Hierarchy(Doherty):
    """Nets, probes and devices inside molvane_analog, found from the netlists by port name."""

    def __init__(self, top=ROOT / "spice" / "molvane.sp", cells=None, instance="xdut",
                 nodes=DUT_NODES):
        cells = leaf_netlists() if cells is None else cells
        subckts = read_subckts(*cells, top)
        top_net = _scope(subckts, "molvane_analog", instance, nodes)

        replica = instances(subckts, "molvane_analog", "replica")
        if len(replica) != 1:
            raise NetlistError("molvane_analog must hold one replica")
        replica_ports = port_nets(subckts, "replica", replica[0][1])
        self.sense = top_net(replica_ports["sense"])
        self.ref = top_net(replica_ports["ref"])

        doherty = instances(subckts, "molvane_analog", "doherty")
        if len(doherty) != 1:
            raise NetlistError("molvane_analog must hold one doherty")
        name, doherty_nodes = doherty[0]
        super().__init__(subckts, f"{instance}.{name}", [top_net(node) for node in doherty_nodes])

        # DEVICES
        self._take_devices(devices(subckts, "molvane_analog", instance, nodes), "molvane_analog")


def _scope(subckts, cell, path, nodes):
    """Flattened name of a net of one instance, as ngspice names it."""
    outside = port_nets(subckts, cell, nodes)

    def net(local):
        if local in outside:
            return outside[local]
        return local if local == "0" else f"{path}.{local}"
    return net


# SELF-HEATING SWITCH
def selft_lines(paths, parameter):
    """Logical lines of netlist files with selft={parameter} on every npn13G2 instance."""
    for line in logical_lines(*paths):
        words = line.split()
        cells = [word for word in words[1:] if "=" not in word]
        if words[0][0] in "xX" and cells and cells[-1].lower() == "npn13g2":
            words = [word for word in words if not word.lower().startswith("selft=")]
            words.append(f"selft={{{parameter}}}")
            line = " ".join(words)
        yield line


def write_selft_cells(corner, path, parameter="hbt_selft", top=ROOT / "spice" / "molvane.sp"):
    """The corner's cells and the hand-written levels, with each npn13G2's selft={parameter}."""
    lines = selft_lines([corner.netlist, top], parameter)
    Path(path).write_text("\n".join(lines) + "\n")


# TEST FIXTURE
def dut_lines(corner, hierarchy=None):
    """Supplies, reference, logic inputs and the instance, without the code inputs."""
    return [
        "* SUPPLIES",
        f"Vvcc vcc_source 0 {corner.vcc}",
        "Rvcc vcc_source vcc 0.05",
        f"Vvdd vdd_source 0 {corner.vdd}",
        "Rvdd vdd_source vdd 0.2",
        "",
        "* REFERENCE AND LOGIC INPUTS",
        "Iref iref 0 200u",
        f"Ven en_source 0 {corner.vdd}",
        "Ren en_source en_d 1k",
        "Vclk clk_source 0 0",
        "Rclk clk_source cmp_clk_d 1k",
        "Ccmp cmp 0 5f",
        "",
        f"xdut {' '.join(DUT_NODES)} molvane_analog",
    ]


def deck_head(title, corner):
    return [title, f".include {corner.header}", f".include {corner.netlist}",
            f".include {ROOT / 'spice' / 'molvane.sp'}", ""]


# NGSPICE IN PIPE MODE
# A singular matrix at the first iteration of an operating point is only a
# warning: ngspice then steps gmin and goes on. Its failure is what counts.
ERROR = re.compile(r"^\s*(error|fatal)|timestep too small|stepping failed|aborted|"
                   r"no such vector|no convergence", re.I)


FIGURE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)\s*$", re.I)


def run_batch(deck, log):
    """Batch run of a deck in its folder; its printed lines. Messages on stderr go to the log only."""
    deck = Path(deck)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=deck.parent, text=True,
                            stdout=subprocess.PIPE, stderr=subprocess.PIPE)
    Path(log).write_text(result.stdout + "\n* STDERR\n" + result.stderr)
    errors = [line for line in (result.stdout + result.stderr).splitlines() if ERROR.search(line)]
    if result.returncode or errors:
        reason = errors[0].strip() if errors else f"exit {result.returncode}"
        raise SimulationError(f"ngspice: {reason} (see {log})")
    return result.stdout.splitlines()


def printed_figures(lines):
    """The 'name = number' lines of a run as (name, text) pairs, refusing none or a non-number."""
    found = [match.groups() for match in map(FIGURE.match, lines) if match]
    if not found:
        raise SimulationError("the run printed no figure")
    for name, text in found:
        try:
            value = float(text)
        except ValueError:
            raise SimulationError(f"'{name}' is not a number: {text}") from None
        if not math.isfinite(value):
            raise SimulationError(f"no valid value for {name}")
    return found


STOP = re.compile(r"^\s*(\d+)\s+stop\b", re.I)


class Ngspice:
    """One ngspice run driven through its pipe, so the bench can look at results between analyses."""

    def __init__(self, deck, log):
        self.log = open(log, "w")
        self.process = subprocess.Popen(["ngspice", "-p", str(deck)], stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                        text=True, bufsize=1, cwd=Path(deck).parent)
        self.count = 0

    def run(self, commands=()):
        """Send commands, wait until they are done and return what they printed."""
        self.count += 1
        marker = f"molvane_step_{self.count}_done"
        for command in list(commands) + [f"echo {marker}"]:
            self.process.stdin.write(command + "\n")
        self.process.stdin.flush()
        lines = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == marker:
                break
            lines.append(line.rstrip("\n"))
        else:
            self.log.flush()
            raise SimulationError(f"ngspice stopped (exit {self.process.wait()}), "
                                  f"see {self.log.name}")
        errors = [line for line in lines if ERROR.search(line)]
        if errors:
            self.log.flush()
            raise SimulationError(f"ngspice: {errors[0].strip()} (see {self.log.name})")
        return lines

    def stop(self, time, start="resume"):
        """Start (with a tran command) or resume the transient until the first point past time.

        A stop condition stays true once met, so it is deleted again, by its
        number, to keep the save list.
        """
        self.run([f"stop when time > {time:.9e}", start])
        numbers = [match.group(1) for match in map(STOP.match, self.run(["status"])) if match]
        if numbers:
            self.run([f"delete {' '.join(numbers)}"])
        return int(printed(self.run(["print length(time)"]), "length(time)"))

    def values(self, vectors, chunk=20):
        """Present values of scalar vectors, such as device quantities after an operating point."""
        found = {}
        for first in range(0, len(vectors), chunk):
            part = vectors[first:first + chunk]
            lines = self.run(["print " + " ".join(part)])
            found.update((name, printed(lines, name)) for name in part)
        return found

    def write_window(self, plot, vectors, first, last, path):
        """Write samples first to last of the vectors of a plot, under their own names, to a raw file.

        The stair stops many times, so writing only the new samples keeps the
        cost of each level independent of the length already run.
        """
        names = {f"w{index}": vector for index, vector in enumerate(vectors)}
        commands = ["setplot new", "set window_plot = $curplot",
                    f"let time = {plot}.time[{first},{last}]", "settype time time", "setscale time"]
        commands += [f"let {name} = {plot}.{vector}[{first},{last}]" for name, vector in names.items()]
        commands += [f"write {Path(path).name} time {' '.join(names)}", f"setplot {plot}",
                     "destroy $window_plot"]
        self.run(commands)
        return {vector: name for name, vector in names.items()}

    def cpu_seconds(self):
        """CPU time used by ngspice so far (Linux only)."""
        fields = Path(f"/proc/{self.process.pid}/stat").read_text().rsplit(")", 1)[1].split()
        return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            self.process.wait()
        self.log.close()


def printed(lines, name):
    """The value of the last 'name = number' line."""
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", re.I)
    values = [match.group(1) for match in map(pattern.match, lines) if match]
    if not values:
        raise SimulationError(f"ngspice printed no '{name}'")
    try:
        return float(values[-1])
    except ValueError:
        raise SimulationError(f"'{name}' is not a number: {values[-1]}") from None


def report(figures):
    """Print each figure as name = number, refusing a value that is not finite."""
    bad = [name for name, value in figures.items() if not value == value or abs(value) == float("inf")]
    if bad:
        raise SimulationError(f"no valid value for {', '.join(bad)}")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
