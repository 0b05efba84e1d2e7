import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import sparam
import trim
from rfmeas.bench import (DOHERTY_NODES, ROOT, Corner, Doherty, Ngspice, SimulationError, printed,
                          report, write_selft_cells)

AUX_TARGET_AMPS = 0.8e-3                # 4 x I_ref at 27 C, scaled by the target law
TOLERANCE = 0.01                        # auxiliary quiescent current against its target
VBIAS_START = 0.85

# DAC OUTPUT RESISTANCE
# bias_dac's schematic with its replica on vbias, at the code of the trim
# search (31, 42, 32 and 25) with the auxiliary's quiescent base current as
# load (1.04, 3.84, 0.81 and 0.25 uA): operating points 1 uA apart in load,
# which a 1 kHz small-signal run matched within 0.1%.
DAC_OHMS = {
    "tt": 8.27,
    "slow_hot": 24.3,
    "slow_cold": 10.5,
    "fast_cold": 3.01,
}


def dac_ohms(corner):
    if DAC_OHMS.get(corner) is None:
        raise SimulationError(f"no DAC output resistance stated for corner '{corner}'")
    return DAC_OHMS[corner]


def deck(corner, hierarchy, cells, ohms):
    # As in the whole IP's sparam bench, self-heating is off and each
    # junction's rise is set from its own dissipation.
    lines = [f"Molvane cores' S-parameters at {corner.name}", f".include {corner.header}",
             f".include {cells}", f".include {ROOT / 'benches' / 'target_law.sp'}", "",
             ".param hbt_selft=0"]
    lines += [
        "",
        "* Every operating point of the extracted cores steps gmin. With the default sparse",
        "* solver this bench took 487 CPU s at tt, with KLU 50 s and the same figures.",
        ".options klu",
        "",
        "* SUPPLY AND ENABLE",
        f"Vvcc vcc_source 0 {corner.vcc}",
        "Rvcc vcc_source vcc 0.05",
        f"Ven en_source 0 {corner.vdd}",
        "Ren en_source en 1k",
        "",
        "* AUXILIARY BIAS",
        "* The DAC is not simulated here: a source behind its output resistance stands in,",
        "* and the bench moves the source to the auxiliary's target current.",
        f"Vdac dac_source 0 {VBIAS_START}",
        f"Rdac dac_source {hierarchy.vbias} {ohms}",
        "",
        f"xdut {' '.join(DOHERTY_NODES)} doherty",
        "",
    ]
    lines += [*sparam.port_lines(), "", *sparam.force_lines(hierarchy), "", *sparam.control_lines()]
    return lines


def bias_to_target(ngspice, hierarchy, target, start, rounds=3):
    """Move the DAC's stand-in source until the auxiliary draws target with settled junctions.

    Each round searches at the present junction rises, then settles them
    again, since the auxiliary's own dissipation moves its current.
    """
    volts = start
    for _ in range(rounds):
        _, volts = sparam.force_current(ngspice, "vdac", None, hierarchy.aux_emitter, target,
                                        volts, tolerance=TOLERANCE / 2)
        trim.settle_rise(ngspice, hierarchy, passes=2)
        amps = sparam.current(ngspice, hierarchy.aux_emitter)
        if abs(amps / target - 1) < TOLERANCE:
            base = -printed(ngspice.run(["print i(vdac)"]), "i(vdac)")
            return volts, amps, base
    raise SimulationError(f"the auxiliary drew {amps:.4g} A against {target:.4g} A "
                          f"after {rounds} rounds of the bias search")


def main():
    corner = Corner()
    ohms = dac_ohms(corner.name)
    hierarchy = Doherty.alone([corner.netlist])
    cells = corner.folder / "core_sparam_cells.spice"
    write_selft_cells(corner, cells, top=ROOT / "spice" / "doherty.sp")
    path = corner.folder / "core_sparam.sp"
    path.write_text("\n".join(deck(corner, hierarchy, cells, ohms)) + "\n")

    ngspice = Ngspice(path, corner.folder / "core_sparam.ngspice.log")
    try:
        ngspice.run()
        trim.settle_rise(ngspice, hierarchy)
        target = AUX_TARGET_AMPS * printed(ngspice.run(["print v(law)"]), "v(law)")
        volts, amps, base = bias_to_target(ngspice, hierarchy, target, VBIAS_START)
        currents = sparam.sweep_states(ngspice, hierarchy)
    finally:
        ngspice.close()

    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    report({**sparam.state_figures(corner.folder), **sparam.current_figures(currents),
            "aux_target_ma": 1e3 * target,
            "aux_iq_err_pct": 100 * (amps / target - 1),
            "vbias_source_v": volts,
            "aux_base_ua": 1e6 * base,
            "dac_ohms": ohms,
            "cpu_s": sum(use.ru_utime + use.ru_stime for use in usage)})


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        sys.exit(f"core_sparam: {error}")
