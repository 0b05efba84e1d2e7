import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from rfmeas.bench import ROOT, Corner, SimulationError, printed_figures, run_batch
from rfmeas.netlist import probe_emitter

# Each follower's emitter is split from the net that it drives, so that the
# same probe reaches the schematic and the extracted cores alike.
PROBES = [
    ("carrier_core", "xqbuffer", "buffer", "carrier_mirror"),
    ("carrier_core", "xqcasc", "casc_emitter", "carrier_cascode"),
    ("aux_core", "xqcasc", "casc_emitter", "aux_cascode"),
]


def main():
    corner = Corner()
    cells = Path(corner.netlist).read_text()
    for cell, device, probe, name in PROBES:
        cells = probe_emitter(cells, cell, device, probe, name)
    probed = corner.folder / "loops_cells.spice"
    probed.write_text(cells)

    template = (ROOT / "benches" / "loops.sp").read_text()
    include = ".include $ROOT/spice/molvane.sp"
    if template.count(include) != 1:
        sys.exit(f"benches/loops.sp must include the IP once as '{include}'")
    deck = corner.folder / "loops_run.sp"
    deck.write_text(template.replace(include, "\n".join([
        f".include {corner.header}", f".include {probed}",
        f".include {ROOT / 'spice' / 'molvane.sp'}"])))

    figures = printed_figures(run_batch(deck, corner.folder / "loops.ngspice.log"))
    if not any(name == "pm_min_deg" for name, _ in figures):
        sys.exit(f"no pm_min_deg in {corner.folder / 'loops.ngspice.log'}")
    for name, value in figures:
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except SimulationError as error:
        sys.exit(f"loops: {error}")
