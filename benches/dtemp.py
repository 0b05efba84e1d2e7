import re
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import trim
from rfmeas.bench import (ROOT, Corner, Hierarchy, Ngspice, SimulationError, printed,
                          printed_figures, run_batch, write_selft_cells)
from rfmeas.netlist import NetlistError, instances, port_nets, read_subckts

IP_INCLUDE = r"\.include\s+\$ROOT/spice/molvane\.sp"


class DeckError(ValueError):
    pass


# TEXT TRANSFORMATIONS
def statements(text):
    """The deck's lines grouped into statements, each a line and its '+' continuations."""
    groups = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith("+"):
            groups.append([line])
        elif groups and groups[-1][-1].strip() and not groups[-1][0].lstrip().startswith("*"):
            groups[-1].append(line)
        else:
            # ngspice would join it across the comment or blank line, but an
            # edit here would split the statement, so such a deck is refused.
            raise DeckError(f"line {number} continues no statement directly above it")
    return groups


def joined(group):
    return " ".join([group[0].strip()] + [line[1:].strip() for line in group[1:]])


def find_statement(text, pattern):
    """The one statement that matches pattern (from its start, any case), joined to one line."""
    found = [joined(group) for group in statements(text) if re.match(pattern, joined(group), re.I)]
    if len(found) != 1:
        raise DeckError(f"expected one statement matching '{pattern}', found {len(found)}")
    return found[0]


def replace_statement(text, pattern, lines):
    """Replace the one statement that matches pattern by lines, in its place."""
    find_statement(text, pattern)
    result = []
    for group in statements(text):
        result += lines if re.match(pattern, joined(group), re.I) else group
    return "\n".join(result) + "\n"


def replace_block(text, first, last, lines):
    """Replace the statements from the one matching first to the next matching last by lines."""
    find_statement(text, first)
    find_statement(text, last)
    result, inside, closed = [], False, False
    for group in statements(text):
        statement = joined(group)
        if not inside and re.match(first, statement, re.I):
            inside = True
            result += lines
        elif inside:
            if re.match(last, statement, re.I):
                inside, closed = False, True
        else:
            result += group
    if not closed:
        raise DeckError(f"no '{last}' after '{first}'")
    return "\n".join(result) + "\n"


def held_high(statement):
    """A voltage source statement turned into a DC source at the logic supply."""
    words = statement.split()
    if len(words) < 4 or words[0][0].lower() != "v":
        raise DeckError(f"not a voltage source: {statement}")
    return " ".join(words[:3] + ["{vdd_low}"])


def trim_links(statement):
    """The logic's output bridge turned into resistors from the trim code nodes.

    Each analog output fed from code<bit>_dig is tied to the global net
    trim_code<bit>, and every other output (cmp_clk, done, cal_err) to ground.
    """
    lists = re.findall(r"\[([^\]]*)\]", statement)
    if len(lists) != 2 or len(lists[0].split()) != len(lists[1].split()):
        raise DeckError(f"expected an input and an output list of one length: {statement}")
    lines, found = [], set()
    for digital, analog in zip(*(part.split() for part in lists)):
        match = re.fullmatch(r"code(\d)_dig", digital, re.I)
        if match:
            found.add(int(match.group(1)))
            lines.append(f"Rtrim_{analog} trim_code{match.group(1)} {analog} 1")
        else:
            lines.append(f"Rtrim_{analog} {analog} 0 1")
    missing = [bit for bit in range(trim.BITS) if bit not in found]
    if missing:
        raise DeckError(f"the bridge takes no code{missing[0]}_dig: {statement}")
    return lines


# DEVICE UNDER TEST
def analog_scope(subckts, statement):
    """Instance path and nets of molvane_analog, from the deck's statement of the IP."""
    words = [word for word in statement.split() if "=" not in word]
    name, nodes, cell = words[0].lower(), [word.lower() for word in words[1:-1]], words[-1].lower()
    if cell == "molvane_analog":
        return name, nodes
    if cell != "molvane":
        raise DeckError(f"'{name}' is neither molvane nor molvane_analog")
    outside = port_nets(subckts, "molvane", nodes)
    found = instances(subckts, "molvane", "molvane_analog")
    if len(found) != 1:
        raise NetlistError("molvane must hold one molvane_analog")
    inner, inner_nodes = found[0]
    nets = [outside.get(node, node if node == "0" else f"{name}.{node}") for node in inner_nodes]
    return f"{name}.{inner}", nets


def area(device):
    return f"@q.{device.path}.qnpn13g2[area]"


def rise_of(device):
    return f"@q.{device.path}.qnpn13g2[dtemp]"


def temperature(device):
    return f"@q.{device.path}.qnpn13g2[temp]"


# RUNS
def operating_point(path, log, hierarchy, instance, search, vdd_low):
    """Junction rises at the en-high operating point, the code found and each HBT's area."""
    ngspice = Ngspice(path, log)
    try:
        # The direct start always failed into gmin stepping, so it is skipped.
        ngspice.run(["option noopiter"])
        if search:
            code = trim.search(ngspice, vdd_low, instance=instance, hierarchy=hierarchy)
            rise = trim.settle_rise(ngspice, hierarchy, passes=1)
        else:
            code = None
            rise = trim.settle_rise(ngspice, hierarchy, passes=3)
        values = ngspice.values([area(device) for device in hierarchy.hbts])
        cpu = ngspice.cpu_seconds()
    finally:
        ngspice.close()
    return rise, code, [values[area(device)] for device in hierarchy.hbts], cpu


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: python3 benches/dtemp.py DECK")
    source = Path(sys.argv[1])
    template = source.read_text()
    corner = Corner()
    stem = source.stem

    cells = corner.folder / f"{stem}_cells.spice"
    write_selft_cells(corner, cells)
    cell_text = cells.read_text().replace("$ROOT", str(ROOT))
    cells.write_text(cell_text)

    # The whole IP runs its own logic, so its operating point needs the search.
    subckts = read_subckts(corner.netlist, ROOT / "spice" / "molvane.sp")
    dut = find_statement(template, r"xdut\s")
    search = dut.split()[-1].lower() == "molvane"
    instance, nodes = analog_scope(subckts, dut)
    hierarchy = Hierarchy(cells=[corner.netlist], instance=instance, nodes=nodes)

    def deck(cell_file):
        text = replace_statement(template, IP_INCLUDE, [
            f".include {corner.header}", f".include {cell_file}", ".param hbt_selft=0"])
        return text.replace("$ROOT", str(ROOT))

    # OPERATING POINT
    # Only V, R and A statements differ from the transient deck, so both runs
    # expand the same instances in the same order and see the same mismatch.
    # The logic and its output bridge give way to resistors from the trim
    # sources: with event-driven nodes in the loop, every .op was solved twice.
    op_cells = cells
    if search:
        op_cells = corner.folder / f"{stem}_op_cells.spice"
        links = trim_links(find_statement(cell_text, r"adac\s"))
        without_logic = replace_statement(cell_text, r"acal\s", [])
        op_cells.write_text(replace_statement(without_logic, r"adac\s", links))
    op_text = deck(op_cells)
    op_text = replace_statement(op_text, r"ven\s", [held_high(find_statement(op_text, r"ven\s"))])
    control = []
    if search:
        control = ([".global " + " ".join(f"trim_code{bit}" for bit in reversed(range(trim.BITS)))]
                   + trim.drive_lines(node="trim_code{bit}"))
    op_text = replace_block(op_text, r"\.control$", r"\.endc$", control)
    op_deck = corner.folder / f"{stem}_op.sp"
    op_deck.write_text(op_text)
    rise, code, areas, op_cpu = operating_point(op_deck, corner.folder / f"{stem}_op.ngspice.log",
                                                hierarchy, instance, search, corner.vdd)

    # TRANSIENT AT THE SETTLED RISES
    # The kit's HBT reports its area only once the circuit is set up, and its
    # dtemp not at all, so areas and device temperatures are printed after the run.
    steps = [f"alter {rise_of(device)} = {value:.6g}" for device, value in zip(hierarchy.hbts, rise)]
    checks = [f"print {area(device)} {temperature(device)}" for device in hierarchy.hbts]
    run_text = replace_statement(deck(cells), r"\.control$", [".control"] + steps)
    run_text = replace_statement(run_text, r"run$", ["run"] + checks)
    run_deck = corner.folder / f"{stem}_run.sp"
    run_deck.write_text(run_text)
    lines = run_batch(run_deck, corner.folder / f"{stem}_run.ngspice.log")

    # Each HBT's area holds its own mismatch draw, so equal areas show that the
    # rises were taken from the same sample as the transient.
    record = [f"{'device':60s} {'op area':>14s} {'tran area':>14s} {'rise K':>8s}"]
    differ, unset = [], []
    for device, op_area, value in zip(hierarchy.hbts, areas, rise):
        tran_area = printed(lines, area(device))
        record.append(f"{device.path:60s} {op_area:14.10f} {tran_area:14.10f} {value:8.3f}")
        if not op_area > 0 or abs(tran_area - op_area) > 1e-9 * op_area:
            differ.append(device.path)
        if abs(printed(lines, temperature(device)) - float(corner.temp) - value) > 1e-3:
            unset.append(device.path)
    (corner.folder / f"{stem}_draws.txt").write_text("\n".join(record) + "\n")
    if differ:
        raise SimulationError(f"{len(differ)} HBT areas differ between the operating point and "
                              f"the transient, first {differ[0]}")
    if unset:
        raise SimulationError(f"{len(unset)} HBTs ran without their rise, first {unset[0]}")

    values = printed_figures(lines)
    with open(corner.folder / f"{stem}_cpu.txt", "w") as log:
        used = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
        total = sum(usage.ru_utime + usage.ru_stime for usage in used)
        log.write(f"operating point {op_cpu:.1f} CPU s, bench {total:.1f} CPU s, trim code {code}\n")
    for name, text in values:
        print(f"{name} = {text}")


if __name__ == "__main__":
    try:
        main()
    except (DeckError, NetlistError, SimulationError, OSError) as error:
        sys.exit(f"dtemp: {error}")
