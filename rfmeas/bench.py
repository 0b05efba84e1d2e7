import os
import re
import subprocess
import sys
from pathlib import Path

from .netlist import NetlistError, instances, only_instance, read_subckts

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
class Hierarchy:
    """Net and element names inside molvane_analog, found from the hand-written levels."""

    def __init__(self, top=ROOT / "spice" / "molvane.sp", instance="xdut"):
        subckts = read_subckts(top)
        doherty = f"{instance}.{only_instance(subckts, 'molvane_analog', 'doherty')}"
        self.vbias = f"{instance}.vbias"
        self.sense = f"{instance}.sense"
        self.ref = f"{instance}.ref"

        carrier = instances(subckts, "doherty", "carrier_core")
        auxiliary = instances(subckts, "doherty", "aux_core")
        if len(carrier) != 1 or len(auxiliary) != 1:
            raise NetlistError("doherty must hold one carrier_core and one aux_core")
        leaves = read_subckts(ROOT / "build" / "xschem" / "carrier_core.spice")
        leaves.update(read_subckts(ROOT / "build" / "xschem" / "aux_core.spice"))

        def port(cell, instance, name):
            return instance[1][leaves[cell][0].index(name)]

        self.cascode_bases = [f"{doherty}.{port('carrier_core', carrier[0], 'cb')}",
                              f"{doherty}.{port('aux_core', auxiliary[0], 'cb')}"]

        carrier_out = [port("carrier_core", carrier[0], name) for name in ("outp", "outn")]
        self.carrier_nodes = [f"{doherty}.{node}" for node in carrier_out]
        self.carrier_currents = [self._currents_into(subckts, doherty, node, carrier[0][0])
                                 for node in carrier_out]

        # Both sides' emitter wiring joins in one shared return element to gnd,
        # whose current is the auxiliary's whole emitter current.
        aux_ve = {port("aux_core", auxiliary[0], name) for name in ("ve_p", "ve_n")}
        shared = {node for name, nodes, cell in subckts["doherty"][1]
                  if cell == "lq" and aux_ve & set(nodes) for node in nodes} - aux_ve
        returns = [(name, nodes, cell) for name, nodes, cell in subckts["doherty"][1]
                   if cell == "lq" and set(nodes) == shared | {"gnd"}]
        if len(shared) != 1 or len(returns) != 1:
            raise NetlistError("cannot find the auxiliary's shared emitter return")
        name, nodes, cell = returns[0]
        resistor, sign = self._series_resistor(subckts, cell, nodes.index("gnd") ^ 1)
        self.aux_emitter = [(f"@r.{doherty}.{name}.{resistor}[i]", sign)]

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
        "xdut rf_in rf_outp rf_outn vcc vdd 0 iref en_d code5_d code4_d code3_d code2_d code1_d "
        "code0_d cmp_clk_d cmp molvane_analog",
    ]


def deck_head(title, corner):
    return [title, f".include {corner.header}", f".include {corner.netlist}",
            f".include {ROOT / 'spice' / 'molvane.sp'}", ""]


# NGSPICE IN PIPE MODE
ERROR = re.compile(r"^\s*(error|fatal)|timestep too small|singular matrix|"
                   r"no such vector|no convergence", re.I)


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
