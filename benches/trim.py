"""Trim search for the RF command benches.

The RF benches do not run the calibration logic. They drive the code inputs
of ``molvane_analog`` from six deck parameters and find the code with a
six-step binary search of operating points, which clears a bit whenever
v(sense) is above v(ref), as the comparator and ``cal_search`` do.

Typical use inside a deck written by a command bench::

    import trim

    deck += trim.drive_lines()          # .param b5..b0 and the code sources
    deck.append("xdut ... code5_d code4_d code3_d code2_d code1_d code0_d ... molvane_analog")
    deck.append(".control")
    deck += trim.search_lines()         # leaves the found code applied
    deck += ["tran ...", ...]           # the bench's own analysis
    deck.append(".endc")

The run prints one line ``trim_code = N`` (N from 0 to 63). The bench must
hold en_d high, sink the reference current at iref and have both supplies
up, or the search ends at code 63.
"""

BITS = 6
PARAMS = [f"b{bit}" for bit in reversed(range(BITS))]    # b5 first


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


# A starting point for the bias DAC's loop at a typical code: the multiplier's
# base and tap near one VBE, its string top and the follower's base one VBE
# above vbias. Without it, a cold start of .op with self-heating on falls back
# to gmin stepping, which at some codes (24 at tt) ran for minutes without end.
DAC_NODESET = {"xdac.top": 1.58, "xdac.drive": 1.58, "xdac.base": 0.85,
               "xdac.tap": 0.85, "vbias": 0.73}


def nodeset_lines(instance="xdut"):
    """One .nodeset line for the bias DAC's loop inside INSTANCE."""
    return [".nodeset " + " ".join(
        f"v({instance}.{node})={volts}" for node, volts in DAC_NODESET.items())]


def search_lines(instance="xdut", sense="sense", ref="ref", name="trim_code"):
    """ngspice .control lines of the six-step search.

    Each step sets its bit, resets the circuit and runs .op, then clears the
    bit if v(INSTANCE.SENSE) is above v(INSTANCE.REF). The lower bits are 0
    while a bit is tried. After the last step the found code stays applied
    (alterparam and reset), and ``name = N`` is printed. The vectors
    trim_sense and trim_ref keep the last trial for the bench's own checks.
    """
    sense_node = f"v({instance}.{sense})"
    ref_node = f"v({instance}.{ref})"
    lines = ["let trim_found = 0"]
    for param in PARAMS:
        lines.append(f"alterparam {param}=0")
    for bit in reversed(range(BITS)):
        weight = 2 ** bit
        lines += [
            f"alterparam b{bit}=1",
            "reset",
            "op",
            f"let trim_sense = {sense_node}",
            f"let trim_ref = {ref_node}",
            "if trim_sense > trim_ref",
            f"  alterparam b{bit}=0",
            "else",
            f"  let trim_found = trim_found + {weight}",
            "end",
        ]
    lines += [
        "reset",
        "op",
        f"echo {name} = $&trim_found",
    ]
    return lines


def code_bits(code):
    """The six parameter values of a code, b5 first."""
    return [(code >> bit) & 1 for bit in reversed(range(BITS))]
