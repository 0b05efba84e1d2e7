import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import trim
from rfmeas import gain_db, lowest_mu, mixed_mode, mu, read_plot, s_matrix
from rfmeas.bench import (Corner, Hierarchy, Ngspice, SimulationError, dut_lines, printed, report,
                          write_selft_cells)

F0 = 79e9
SWEEP = "sp lin 319 1g 160g"            # 0.5 GHz steps, 79 GHz on the grid
AUX_FULL_AMPS = 20e-3                   # auxiliary average current at full drive, both sides
CARRIER_FULL_AMPS = 40e-3               # carrier average current at Psat, both sides
S_VECTORS = " ".join(f"s_{row}_{column}" for row in (1, 2, 3) for column in (1, 2, 3))


def deck(corner, hierarchy, cells):
    # Self-heating is off and each junction's rise is set from its own
    # dissipation (trim.settle_rise): at 1 to 160 GHz the junction temperature
    # does not follow the signal, so only the settled rise matters.
    lines = [f"Molvane S-parameters at {corner.name}", f".include {corner.header}",
             f".include {cells}", "", ".param hbt_selft=0"]
    lines += dut_lines(corner)
    lines += ["", "* CODE INPUTS"] + trim.drive_lines()
    lines += ["", *port_lines(), "", *force_lines(hierarchy), "", *control_lines()]
    return lines


def port_lines():
    return [
        "* PORTS",
        "Vport1 rf_in 0 dc 0 ac 1 portnum 1 z0 50",
        "Vport2 rf_outp 0 dc 0 ac 0 portnum 2 z0 50",
        "Vport3 rf_outn 0 dc 0 ac 0 portnum 3 z0 50",
    ]


def force_lines(hierarchy):
    return [
        "* FULL-DRIVE BIAS",
        "* Each forcing resistor stays open for the calibrated state. For a full-drive state",
        "* it is set to 1 ohm and its source lifts vbias, or the carrier's bias node, until",
        "* that core draws its average current at full drive.",
        "Vforce force_source 0 0",
        f"Rforce force_source {hierarchy.vbias} 1e12",
        "Vforce_car force_car_source 0 0",
        f"Rforce_car force_car_source {hierarchy.carrier_bias} 1e12",
    ]


def control_lines():
    return [".control", "set num_threads=1", ".endc", ".end"]


def probe_sum(probes):
    return " + ".join(f"({sign}*{name})" for name, sign in probes)


def force_current(ngspice, source, resistor, probes, target, start, tolerance=0.02):
    """Lift a forcing source until the probed core current reaches target.

    The forcing resistor is set to 1 ohm first; with resistor None the source
    keeps its own series resistor. The core current grows about exponentially
    with the forced voltage, so the search is a secant on its logarithm,
    started from one thermal voltage step per e-fold at 27 C. It stops within
    tolerance of target and fails after eight operating points.
    """
    if resistor is not None:
        ngspice.run([f"alter {resistor} = 1"])

    def current_at(volts):
        ngspice.run([f"alter {source} = {volts:.6f}", "op"])
        return current(ngspice, probes)

    def near(amps):
        return amps > 0 and abs(np.log(target / amps)) < tolerance

    volts = start
    amps = current_at(volts)
    slope = 0.026                      # volts per e-fold of current
    for _ in range(8):
        if near(amps):
            return amps, volts
        step = float(np.clip(slope * np.log(target / max(amps, 1e-12)), -0.1, 0.1))
        new_volts = volts + step
        new_amps = current_at(new_volts)
        if new_amps > 0 and amps > 0 and abs(np.log(new_amps / amps)) > 1e-3:
            slope = max(step / np.log(new_amps / amps), 0.005)
        volts, amps = new_volts, new_amps
    if near(amps):
        return amps, volts
    raise SimulationError(f"forcing {source} reached {amps:.4g} A, not {target:.4g} A, "
                          "in eight operating points")


def current(ngspice, probes):
    lines = ngspice.run([f"let amps = {probe_sum(probes)}", "print amps"])
    return printed(lines, "amps")


def heated(ngspice, hierarchy, probes):
    """One update of every junction's rise at a forced state; the core current after it."""
    trim.settle_rise(ngspice, hierarchy, passes=1)
    return current(ngspice, probes)


def figures_of(raw):
    frequency, s3 = s_matrix(read_plot(raw), 3)
    differential, common = mixed_mode(s3)
    band = np.argmin(np.abs(frequency - F0))
    if abs(frequency[band] - F0) > 1e6:
        raise SimulationError("79 GHz is not on the sweep grid")
    return differential, common, band, s3


def sweep_states(ngspice, hierarchy):
    """The three sweeps from the calibrated state, and the core currents of each state.

    The auxiliary is forced to its full-drive average current, then the
    carrier too; each forced state updates the junction rises once.
    """
    lines = ngspice.run([f"let aux_amps = {probe_sum(hierarchy.aux_emitter)}",
                         f"let carrier_amps = {probe_sum(hierarchy.carrier_emitter)}",
                         "print aux_amps", "print carrier_amps",
                         f"print v({hierarchy.vbias})", f"print v({hierarchy.carrier_bias})",
                         SWEEP, f"write sparam_cal.raw {S_VECTORS}"])
    aux_cal = printed(lines, "aux_amps")
    vbias_cal = printed(lines, f"v({hierarchy.vbias})")
    carrier_cal = printed(lines, "carrier_amps")
    carrier_bias = printed(lines, f"v({hierarchy.carrier_bias})")
    _, vforce = force_current(ngspice, "vforce", "rforce", hierarchy.aux_emitter,
                              AUX_FULL_AMPS, vbias_cal)
    aux_full = heated(ngspice, hierarchy, hierarchy.aux_emitter)
    ngspice.run([SWEEP, f"write sparam_full.raw {S_VECTORS}"])
    force_current(ngspice, "vforce_car", "rforce_car", hierarchy.carrier_emitter,
                  CARRIER_FULL_AMPS, carrier_bias)
    carrier_full = heated(ngspice, hierarchy, hierarchy.carrier_emitter)
    aux_full = current(ngspice, hierarchy.aux_emitter)
    ngspice.run([SWEEP, f"write sparam_both.raw {S_VECTORS}"])
    return {"aux_cal": aux_cal, "aux_full": aux_full, "carrier_cal": carrier_cal,
            "carrier_full": carrier_full, "vforce": vforce}


def state_figures(folder):
    """Gain, match and mu of the three sweeps that sweep_states wrote into folder."""
    differential, common, band, s3 = figures_of(folder / "sparam_cal.raw")
    states = [differential, common]
    for name in ("sparam_full.raw", "sparam_both.raw"):
        states += figures_of(folder / name)[:2]
    lows = [lowest_mu(*states[index:index + 2])[0] for index in (0, 2, 4)]
    every = [mu(two_port) for two_port in states]
    worst = np.unravel_index(np.argmin(every), np.shape(every))
    frequency = np.real(read_plot(folder / "sparam_cal.raw").scale)
    return {
        "gain_db": gain_db(differential)[band],
        "s11_db": 20 * np.log10(abs(s3[band, 0, 0])),
        "mu_min": min(lows),
        "mu_cal": lows[0],
        "mu_full": lows[1],
        "mu_both_full": lows[2],
        "mu_dm": lowest_mu(*states[0::2])[0],
        "mu_cm": lowest_mu(*states[1::2])[0],
        "mu_min_ghz": frequency[worst[1]] / 1e9,
    }


def current_figures(currents):
    return {
        "aux_cal_ma": 1e3 * currents["aux_cal"],
        "aux_full_ma": 1e3 * currents["aux_full"],
        "carrier_cal_ma": 1e3 * currents["carrier_cal"],
        "carrier_full_ma": 1e3 * currents["carrier_full"],
        "vbias_full_v": currents["vforce"],
    }


def main():
    corner = Corner()
    hierarchy = Hierarchy(cells=[corner.netlist])
    cells = corner.folder / "sparam_cells.spice"
    write_selft_cells(corner, cells)
    path = corner.folder / "sparam.sp"
    path.write_text("\n".join(deck(corner, hierarchy, cells)) + "\n")

    ngspice = Ngspice(path, corner.folder / "sparam.ngspice.log")
    try:
        ngspice.run()
        trim.settle_rise(ngspice, hierarchy)
        code = trim.search(ngspice, corner.vdd)
        trim.settle_rise(ngspice, hierarchy, passes=2)
        currents = sweep_states(ngspice, hierarchy)
    finally:
        ngspice.close()

    report({**state_figures(corner.folder), "trim_code": code,
            **current_figures(currents)})


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        sys.exit(f"sparam: {error}")
