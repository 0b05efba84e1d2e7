"""Operating point and trim search for the RF command benches.

The RF benches do not run the calibration logic. They drive the code inputs
of ``molvane_analog`` from six DC sources and find the code with a six-step
binary search of operating points, which clears a bit whenever v(sense) is
above v(ref), as the comparator and ``cal_search`` do.

The operating points run with self-heating off and each npn13G2's dtemp set
from its own dissipation, which is the state that self-heating settles to.
With self-heating on, a cold-started .op of the whole IP with the DAC on met
a NaN in the temperature limiting of the small HBTs, fell back to gmin
stepping, and at some codes ran for many minutes without end.

Typical use in a command bench whose cells take selft={hbt_selft}::

    deck += trim.drive_lines()          # .param b5..b0 and the code sources
    ...                                 # .param hbt_selft=0 and the instance
    rise = trim.settle_rise(ngspice, hierarchy)
    code = trim.search(ngspice, corner.vdd)
    rise = trim.settle_rise(ngspice, hierarchy, passes=2)

The bench must hold en_d high, sink the reference current at iref and have
both supplies up, or the search ends at code 63.
"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from rfmeas.bench import printed
from rfmeas.thermal import thermal_resistance

BITS = 6


def drive_lines(code=32, node="code{bit}_d", supply="vdd_low",
                resistance="1k", prefix="trim"):
    """Netlist lines that drive the code inputs from .param b5 .. b0.

    Each bit is a DC source of 0 or {supply} volts behind a series resistor
    of ``resistance`` into the node named by ``node`` (formatted with
    ``bit``). ``code`` sets the starting parameters. ``supply`` must name a
    deck parameter that holds the logic supply voltage.
    """
    if not 0 <= code < 2 ** BITS:
        raise ValueError(f"code {code} out of range")
    lines = [".param " + " ".join(
        f"b{bit}={(code >> bit) & 1}" for bit in reversed(range(BITS)))]
    for bit in reversed(range(BITS)):
        source = f"{prefix}_src{bit}"
        lines.append(f"V{prefix}{bit} {source} 0 {{b{bit}*{supply}}}")
        lines.append(f"R{prefix}{bit} {source} {node.format(bit=bit)} {resistance}")
    return lines


def apply(ngspice, code, supply):
    """Set the code sources now (alter) and for any later reset (alterparam)."""
    commands = []
    for bit in reversed(range(BITS)):
        level = (code >> bit) & 1
        commands += [f"alter vtrim{bit} dc = {level * supply:.6g}", f"alterparam b{bit}={level}"]
    ngspice.run(commands)


def search(ngspice, supply, instance="xdut", sense="sense", ref="ref", hierarchy=None):
    """The six-step search, b5 first; the found code stays applied and is returned.

    With a hierarchy, each trial's operating point also sets every junction's
    rise from its own dissipation, so the search doubles as settling passes.
    """
    sense_node, ref_node = f"v({instance}.{sense})", f"v({instance}.{ref})"
    code = 0
    for bit in reversed(range(BITS)):
        trial = code | (1 << bit)
        apply(ngspice, trial, supply)
        lines = ngspice.run(["op", f"print {sense_node} {ref_node}"])
        if printed(lines, sense_node) <= printed(lines, ref_node):
            code = trial
        if hierarchy is not None:
            heat(ngspice, hierarchy)
    apply(ngspice, code, supply)
    return code


def dissipation(device):
    return f"@q.{device.path}.qnpn13g2[p]"


def set_rise(ngspice, hierarchy, rise):
    """Each npn13G2's dtemp, in the order of hierarchy.hbts."""
    ngspice.run([f"alter @q.{device.path}.qnpn13g2[dtemp] = {value:.6g}"
                 for device, value in zip(hierarchy.hbts, rise)])


def heat(ngspice, hierarchy):
    """Each npn13G2's dtemp set from its dissipation at the present operating point."""
    rth = thermal_resistance([float(device.params.get("nx", 1)) for device in hierarchy.hbts])
    power = ngspice.values([dissipation(device) for device in hierarchy.hbts])
    rise = rth * np.array([power[dissipation(device)] for device in hierarchy.hbts])
    set_rise(ngspice, hierarchy, rise)
    return rise


def settle_rise(ngspice, hierarchy, passes=4):
    """Operating points with each junction's rise set from its own dissipation.

    Starts from the rises already set (none at first); each pass runs .op,
    takes every HBT's dissipation and sets its dtemp to that times its
    thermal resistance. A last .op leaves the circuit at the final rises.
    """
    rise = np.zeros(len(hierarchy.hbts))
    for _ in range(passes):
        ngspice.run(["op"])
        rise = heat(ngspice, hierarchy)
    ngspice.run(["op"])
    return rise


def code_bits(code):
    """The six parameter values of a code, b5 first."""
    return [(code >> bit) & 1 for bit in reversed(range(BITS))]
