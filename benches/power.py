import csv
import os
import re
import resource
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import trim
from rfmeas import dbm, largest_spur, mean, measure_levels, phasor, read_plot, summarize
from rfmeas.bench import (Corner, Hierarchy, Ngspice, SimulationError, dut_lines, report,
                          write_selft_cells)
from rfmeas.stair import join_levels
from rfmeas.thermal import junction_rise, largest_across, largest_magnitude, moved_db, peak

F0 = 79e9
PERIOD = 1 / F0
STEP = PERIOD / 32
AVAILABLE_DBM = np.concatenate(([-14.0, -8.0], np.arange(-2.0, 22.1, 2.0)))
STOP_COMPRESSION_DB = 3.5
SETTLE_PERIODS = 8                                  # after each change of drive
HEAT_PERIODS = 8                                    # dissipation read before the first update
WINDOW_PERIODS = 16                                 # FFT window, after each update
SETTLED_DB = 0.05                                   # Pout change between windows of a read level
MOST_WINDOWS = 16
RAMP_TIME = 2e-12                                   # generator amplitude RC, against steps in drive

HOLD_VARIABLE = "POWER_HOLD"                        # set to 1 for the 30 ns hold at Psat
HOLD_TIME = 30e-9


def amplitude(available_dbm):
    """Open-circuit peak voltage of a 50 ohm generator with this available power."""
    return np.sqrt(8 * 50 * 1e-3 * 10 ** (available_dbm / 10))


def voltage(net):
    return f"v({net})"


# DECK
def stress_nets(hierarchy):
    groups = hierarchy.carrier_ce + hierarchy.carrier_cb + hierarchy.aux_ce + hierarchy.aux_cb
    nets = {net for device in groups + hierarchy.lv_mos for net in device.terminals.values()}
    return sorted(nets - {"0"})


def stair_vectors(hierarchy):
    currents = [name for side in hierarchy.carrier_currents for name, _ in side]
    nodes = ["rf_in", "rf_outp", "rf_outn", "vcc", "vdd", hierarchy.vbias]
    nodes += hierarchy.carrier_nodes + hierarchy.cascode_bases + hierarchy.carrier_bases
    nodes += [net for net in stress_nets(hierarchy) if net not in nodes]
    return ([voltage(node) for node in nodes] + ["i(vin_probe)", "i(vvcc)", "i(vvdd)"] + currents
            + [trim.dissipation(device) for device in hierarchy.hbts])


def deck(corner, hierarchy, cells, first_dbm=AVAILABLE_DBM[0]):
    lines = [f"Molvane 79 GHz power stair at {corner.name}", f".include {corner.header}",
             f".include {cells}", "", ".param hbt_selft=0"]
    lines += dut_lines(corner)
    lines += ["", "* CODE INPUTS"] + trim.drive_lines()
    lines += [
        "",
        "* GENERATOR AND LOAD",
        "* The bench alters Vamp at each level. Ramp and Camp round the step so that the",
        "* drive changes within a period and without a jump.",
        f"Vamp amp 0 {amplitude(first_dbm):.6f}",
        "Ramp amp amp_slow 1k",
        f"Camp amp_slow 0 {RAMP_TIME / 1e3:.4g}",
        f"Bgen generator 0 V = v(amp_slow) * sin(2*pi*{F0:g}*time)",
        "Rgen generator rf_probe 50",
        "Vin_probe rf_probe rf_in 0",
        "Rload_p rf_outp 0 50",
        "Rload_n rf_outn 0 50",
        "",
    ]
    vectors = stair_vectors(hierarchy)
    lines += [".save " + " ".join(vectors[first:first + 16]) for first in range(0, len(vectors), 16)]
    lines += [
        "",
        "* Gear integration damps the Q = 15 networks at 79 GHz and costs 0.1 to 0.3 dB of gain",
        "* at 40 to 50 steps a period, so the transient uses the trapezoidal rule. reltol is eased",
        "* so that the maximum step sets the step. At 1e-4 the step control shortened it further",
        "* and nearly doubled the CPU time.",
        ".option method=trap reltol=1e-3",
        "",
        ".control",
        "set num_threads=1",
        ".endc",
        ".end",
    ]
    return lines


# MEASUREMENTS
class Window:
    """Waveforms of one stretch of the stair, read back from the raw file that ngspice wrote."""

    def __init__(self, path, names):
        plot = read_plot(path)
        self.time = plot.scale
        self.data = {vector: plot[name] for vector, name in names.items()}

    def __getitem__(self, vector):
        return self.data[vector]

    def pout(self, start, stop):
        v_out = (phasor(self.time, self["v(rf_outp)"], F0, start, stop)
                 - phasor(self.time, self["v(rf_outn)"], F0, start, stop))
        return abs(v_out) ** 2 / 200

    def rises(self, hierarchy, start, stop):
        return np.array([junction_rise(self.time, self[trim.dissipation(device)],
                                       float(device.params.get("nx", 1)), start, stop)
                         for device in hierarchy.hbts])

    def level(self, hierarchy, start, stop):
        currents = [sum(sign * self[name] for name, sign in side) for side in hierarchy.carrier_currents]
        v_car = self[voltage(hierarchy.carrier_nodes[0])] - self[voltage(hierarchy.carrier_nodes[1])]
        supplies = [(self["v(vcc)"], -self["i(vvcc)"]), (self["v(vdd)"], -self["i(vvdd)"])]
        return measure_levels(self.time, F0, [(start, stop)], self["v(rf_in)"], self["i(vin_probe)"],
                              self["v(rf_outp)"], self["v(rf_outn)"], supplies=supplies,
                              v_carrier=v_car, i_carrier=0.5 * (currents[0] - currents[1]))

    def means(self, nets, start, stop):
        return {net: mean(self.time, self[voltage(net)], start, stop) for net in nets}

    def stress(self, hierarchy, start, stop):
        def across(device, high, low):
            return self._terminal(device, high) - self._terminal(device, low)

        cb = hierarchy.carrier_cb + hierarchy.aux_cb
        ce = hierarchy.carrier_ce + hierarchy.aux_ce
        return {
            "vcb_peak_v": max(peak(self.time, across(device, "c", "b"), start, stop) for device in cb),
            "vce_ce_peak_v": max(peak(self.time, across(device, "c", "e"), start, stop) for device in ce),
            "vbe_aux_reverse_v": min(-peak(self.time, -across(device, "b", "e"), start, stop)
                                     for device in hierarchy.aux_ce),
            "lv_max_v": max(largest_across(self.time, [self._terminal(device, port)
                                                       for port in ("d", "g", "s", "b")], start, stop)
                            for device in hierarchy.lv_mos),
        }

    def _terminal(self, device, port):
        net = device.terminals[port]
        return np.zeros_like(self.time) if net == "0" else self[voltage(net)]


@dataclass
class Step:
    """One level of the stair as read in its last window."""
    available_dbm: float
    levels: object
    window: tuple
    windows: int
    rise_k: np.ndarray
    moved_db: list = field(default_factory=list)
    drift: dict = field(default_factory=dict)
    stress: dict = field(default_factory=dict)


# STAIR
def quiescent_nets(ngspice, hierarchy):
    """Bias nets at the present operating point, the reference for their drift under drive."""
    nets = [hierarchy.vbias] + hierarchy.cascode_bases + hierarchy.carrier_bases
    found = ngspice.values([voltage(net) for net in nets])
    return {net: found[voltage(net)] for net in nets}


def run_stair(ngspice, corner, hierarchy, rise, quiescent, levels=AVAILABLE_DBM):
    """Climb a stair of available powers (levels, dBm) with each junction's rise set from its own
    mean dissipation.

    A level starts with the rises of the one before. After SETTLE_PERIODS the
    dissipation of the next HEAT_PERIODS sets the rises, and windows of
    WINDOW_PERIODS follow, each setting the rises again from its own
    dissipation, until Pout moves by less than SETTLED_DB from one window to
    the next. The junction's thermal time constant is about 400 periods, so
    its temperature does not follow the RF: only the mean dissipation counts,
    and a rise set from it is the one that a long hold reaches. The same test
    waits for the bias nets, which settle over nanoseconds, so a level is read
    only once both have settled. The stair stops at the first level that is
    STOP_COMPRESSION_DB below the first level's gain.
    """
    vectors = stair_vectors(hierarchy)
    raw = corner.folder / "power_window.raw"
    heat_start = SETTLE_PERIODS * PERIOD
    window_length = WINDOW_PERIODS * PERIOD
    longest = len(levels) * (heat_start + HEAT_PERIODS * PERIOD + MOST_WINDOWS * window_length)
    start = f"tran {STEP:.4e} {longest:.6e} 0 {STEP:.4e}"
    plot, steps, begin, first = None, [], 0.0, 0

    for index, available in enumerate(levels):
        if index:
            ngspice.run([f"alter vamp = {amplitude(available):.6f}"])
        heat_stop = begin + heat_start + HEAT_PERIODS * PERIOD
        last = ngspice.stop(heat_stop, start if plot is None else "resume")
        if plot is None:
            plot = re.findall(r"^plot (\w+)$", "\n".join(ngspice.run(["echo plot $curplot"])), re.M)[-1]
        names = ngspice.write_window(plot, vectors, max(first - 4, 0), last - 1, raw)
        window = Window(raw, names)
        pout_before = window.pout(begin + heat_start, heat_stop)
        rise = window.rises(hierarchy, begin + heat_start, heat_stop)

        stop, moved = heat_stop, []
        for count in range(1, MOST_WINDOWS + 1):
            trim.set_rise(ngspice, hierarchy, rise)
            first = last
            last = ngspice.stop(stop + window_length)
            names = ngspice.write_window(plot, vectors, first - 4, last - 1, raw)
            window = Window(raw, names)
            span = (stop, stop + window_length)
            pout = window.pout(*span)
            moved.append(moved_db(pout_before, pout))
            if abs(moved[-1]) < SETTLED_DB:
                break
            if count == MOST_WINDOWS:
                raise SimulationError(f"level {available:g} dBm had not settled after {count} windows "
                                      f"(Pout moved {moved[-1]:+.3f} dB in the last)")
            rise = window.rises(hierarchy, *span)
            pout_before, stop = pout, span[1]

        nets = [hierarchy.vbias] + hierarchy.cascode_bases + hierarchy.carrier_bases
        drift = {net: value - quiescent[net] for net, value in window.means(nets, *span).items()}
        steps.append(Step(available, window.level(hierarchy, *span), span, count, rise, moved,
                          drift, window.stress(hierarchy, *span)))
        first = last
        begin = span[1]

        joined = join_levels([step.levels for step in steps])
        if joined.gain_db[0] - joined.gain_db[-1] >= STOP_COMPRESSION_DB:
            break
    return steps


# START
@dataclass
class Start:
    """A stair deck's ngspice at the calibrated code, junctions settled, before the stair."""
    ngspice: Ngspice
    code: int
    rise: np.ndarray
    quiescent: dict


def start(corner, hierarchy, name="power", levels=AVAILABLE_DBM, commands=()):
    """Write the stair deck into the run folder, start ngspice on it, send it commands, search
    the trim code and settle each junction's rise at that code.

    The caller closes the ngspice of the result. It is closed here only when a step fails.
    """
    cells = corner.folder / f"{name}_cells.spice"
    write_selft_cells(corner, cells)
    path = corner.folder / f"{name}.sp"
    path.write_text("\n".join(deck(corner, hierarchy, cells, levels[0])) + "\n")
    ngspice = Ngspice(path, corner.folder / f"{name}.ngspice.log")
    try:
        ngspice.run(commands)
        trim.settle_rise(ngspice, hierarchy)
        code = trim.search(ngspice, corner.vdd)
        rise = trim.settle_rise(ngspice, hierarchy, passes=2)
        return Start(ngspice, code, rise, quiescent_nets(ngspice, hierarchy))
    except BaseException:
        ngspice.close()
        raise


# LEVELS FILE
LEVEL_COLUMNS = ["available_dbm", "pin_dbm", "pout_dbm", "gain_db", "pae_pct", "phase_deg",
                 "r_carrier_ohm"]


def write_levels(path, steps):
    """One CSV row a level. phase_deg is the output phase against the input, from the first level's."""
    levels = join_levels([step.levels for step in steps])
    phase = np.degrees(np.unwrap(levels.phase))
    rows = zip([step.available_dbm for step in steps], levels.pin_dbm, levels.pout_dbm, levels.gain_db,
               100 * levels.pae, phase - phase[0], levels.r_carrier)
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(LEVEL_COLUMNS)
        writer.writerows([f"{value:.6g}" for value in row] for row in rows)


# HOLD
def run_hold(ngspice, corner, hierarchy, available):
    """30 ns at one drive with self-heating on, from the quiescent point."""
    temperatures = [f"v({device.path}.t)" for device in hierarchy.hbts]
    nets = [hierarchy.vbias] + hierarchy.cascode_bases + hierarchy.carrier_bases
    ngspice.run(["alterparam hbt_selft=1", "reset", "delete all",
                 "save v(rf_outp) v(rf_outn) " + " ".join(map(voltage, nets)),
                 "save " + " ".join(temperatures),
                 f"alter vamp = {amplitude(available):.6f}",
                 f"tran {STEP:.4e} {HOLD_TIME:.6e} 0 {STEP:.4e}",
                 "write power_hold.raw"])
    plot = read_plot(corner.folder / "power_hold.raw")
    rises = np.array([plot[name][-1] for name in temperatures])
    return plot, rises


def main():
    corner = Corner()
    hierarchy = Hierarchy(cells=[corner.netlist])
    hold = os.environ.get(HOLD_VARIABLE) == "1"

    run = start(corner, hierarchy)
    ngspice, code, rise = run.ngspice, run.code, run.rise
    try:
        steps = run_stair(ngspice, corner, hierarchy, rise, run.quiescent)
        stair_cpu = ngspice.cpu_seconds()

        levels = join_levels([step.levels for step in steps])
        summary = summarize(levels)
        nearest = int(np.argmin(np.abs(levels.pout_dbm - summary.psat_dbm)))
        if hold:
            hold_plot, hold_rises = run_hold(ngspice, corner, hierarchy, steps[nearest].available_dbm)
    finally:
        ngspice.close()
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    write_levels(corner.folder / "power_levels.csv", steps)

    at_psat = steps[nearest]
    figures = {
        "psat_dbm": summary.psat_dbm,
        "pae_backoff_pct": 100 * summary.pae_backoff,
        "zcar_ratio": summary.zcar_ratio,
        "gain_lin_db": summary.gain_lin_db,
        "ampm_deg": summary.ampm_deg,
        "vbias_drift_mv": 1e3 * at_psat.drift[hierarchy.vbias],
        "carrier_base_drift_mv": 1e3 * largest_magnitude([at_psat.drift[net]
                                                          for net in hierarchy.carrier_bases]),
        "bias_drift_mv": 1e3 * max(abs(at_psat.drift[net]) for net in hierarchy.cascode_bases),
        **at_psat.stress,
        "pin_sat_dbm": summary.pin_sat_dbm,
        "rcar_low_ohm": float(np.interp(summary.pin_sat_dbm - 20, levels.pin_dbm, levels.r_carrier)),
        "hold_level_dbm": at_psat.available_dbm,
        "rise_max_k": float(np.max(at_psat.rise_k)),
        "quiescent_rise_max_k": float(np.max(rise)),
        "levels": len(steps),
        "windows": sum(step.windows for step in steps),
        "first_update_max_db": max(abs(step.moved_db[0]) for step in steps),
        "trim_code": code,
        "stair_cpu_s": stair_cpu,
        "cpu_s": cpu.ru_utime + cpu.ru_stime,
    }

    if hold:
        time = hold_plot.scale
        v_out = hold_plot["v(rf_outp)"] - hold_plot["v(rf_outn)"]

        def pout(start, stop):
            return abs(phasor(time, v_out, F0, start, stop)) ** 2 / 200

        first_window = ((SETTLE_PERIODS + HEAT_PERIODS) * PERIOD,
                        (SETTLE_PERIODS + HEAT_PERIODS + WINDOW_PERIODS) * PERIOD)
        late = (HOLD_TIME - WINDOW_PERIODS * PERIOD, HOLD_TIME)
        hold_dbm = float(dbm(pout(*late)))
        stair_dbm = float(levels.pout_dbm[nearest])
        _, spur = largest_spur(time, v_out, F0, first_window[1], HOLD_TIME)
        drift = {net: mean(time, hold_plot[voltage(net)], *late) - hold_plot[voltage(net)][0]
                 for net in [hierarchy.vbias] + hierarchy.carrier_bases}
        figures.update({
            "hold_vbias_drift_mv": 1e3 * drift[hierarchy.vbias],
            "hold_carrier_base_drift_mv": 1e3 * largest_magnitude([drift[net]
                                                                   for net in hierarchy.carrier_bases]),
            "hold_pout_dbm": hold_dbm,
            "stair_pout_dbm": stair_dbm,
            "hold_minus_stair_db": hold_dbm - stair_dbm,
            "psat_settle_db": hold_dbm - float(dbm(pout(*first_window))),
            "hold_rise_max_k": float(np.max(hold_rises)),
            "rise_error_max_k": float(np.max(np.abs(hold_rises - at_psat.rise_k))),
            "spur_dbc": spur,
        })
    report(figures)


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        sys.exit(f"power: {error}")
