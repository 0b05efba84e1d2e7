import csv
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import power
import trim
from rfmeas import Levels, compression_point, dbm, join_levels, summarize
from rfmeas.bench import Corner, Hierarchy, Ngspice, SimulationError, printed, report
from rfmeas.netlist import only_instance
from rfmeas.ofdm import demodulate, evm, mean_power, modulate, reference_symbols

# Available power of each stair level, dBm: the power bench's levels from 8 dBm
# up, where compression starts at every corner, and three below. The stair
# stops 3.5 dB into compression.
LEVELS_DBM = np.concatenate(([-14.0, -4.0, 4.0], np.arange(8.0, 22.1, 2.0)))
TABLE_STEP_DB = 0.5                 # input power step of the AM-AM and AM-PM tables

FIT_CODES = 6                       # codes each side of the trim code in the replica fit

# Comparator run: cal_search's comparator clock, 100 ns high in each 200 ns
CLOCK_PERIOD = 200e-9
CLOCK_DELAY = 50e-9
CLOCK_EDGE = 50e-12
DECISION_MV = 10.0                  # input difference for the decision time
OFFSET_STEPS = 8                    # halvings of the offset search
VBIAS_SOURCE_OHM = 100              # stands for the DAC follower's output
# With ngspice's own largest step (a fiftieth of the run) the step control
# kept rejecting steps at the clock edges and the run took ten times longer.
MOST_STEP = 500e-12

EVM_POUT_DBM = 1.0
EVM_TOLERANCE_DB = 0.02
EVM_TRIES = 6

MODEL_FILES = [ROOT / "rtl" / "molvane_model.sv", ROOT / "rtl" / "cal_search.sv",
               ROOT / "benches" / "model_tb.sv"]


# CALIBRATION CHAIN SWEEP
@dataclass
class ChainSweep:
    vbias: np.ndarray               # V, codes 0 to 63
    sense: np.ndarray               # V
    ref: np.ndarray                 # V
    replica: np.ndarray             # A, collector current of the replica's units
    vbias_off: float                # V, en low
    iref: float                     # A, the bench's reference


def replica_units(hierarchy):
    name = only_instance(hierarchy.subckts, "molvane_analog", "replica")
    units = [device for device in hierarchy.hbts if device.path.startswith(f"xdut.{name}.")]
    if not units:
        raise SimulationError("no npn13G2 found in the replica")
    return units


def sweep_chain(run, corner, hierarchy):
    """Operating point of every code on the whole IP, junction rises as settled at the trim code,
    then one with en low."""
    ngspice = run.ngspice
    units = replica_units(hierarchy)
    collector = [f"@q.{device.path}.qnpn13g2[ic]" for device in units]
    nets = [f"v({hierarchy.vbias})", f"v({hierarchy.sense})", f"v({hierarchy.ref})"]
    trim.set_rise(ngspice, hierarchy, run.rise)
    rows = []
    for code in range(2 ** trim.BITS):
        trim.apply(ngspice, code, corner.vdd)
        ngspice.run(["op"])
        found = ngspice.values(nets + collector)
        rows.append([found[name] for name in nets] + [sum(found[name] for name in collector)])
    vbias, sense, ref, replica = np.array(rows).T

    ngspice.run(["alter ven dc = 0", "op"])
    vbias_off = printed(ngspice.run([f"print v({hierarchy.vbias})"]), f"v({hierarchy.vbias})")
    iref = printed(ngspice.run(["print @iref[dc]"]), "@iref[dc]")
    return ChainSweep(vbias, sense, ref, replica, vbias_off, iref)


@dataclass
class ChainFit:
    replica_is_a: float
    replica_vt_v: float
    sense_ohm: float
    ref_ohm: float
    fit_rms_pct: float              # replica law against the swept currents, fitted codes
    codes: range


def fit_chain(sweep, code):
    """Replica law by least squares on log current, and the two transresistances.

    Only the codes around the trim code count, because the search decides
    there. sense_ohm is v(sense) over the replica current and ref_ohm is
    v(ref) over the reference, so both hold their mirror's ratio.
    """
    codes = range(max(code - FIT_CODES, 0), min(code + FIT_CODES, 2 ** trim.BITS - 1) + 1)
    vbias = sweep.vbias[codes.start:codes.stop]
    current = sweep.replica[codes.start:codes.stop]
    if np.any(current <= 0) or np.any(np.diff(vbias) <= 0):
        raise SimulationError("replica current not positive, or vbias not rising, near the trim code")
    slope, intercept = np.polyfit(vbias, np.log(current), 1)
    law = np.exp(intercept + slope * vbias)
    sense = sweep.sense[codes.start:codes.stop]
    return ChainFit(
        replica_is_a=float(np.exp(intercept)),
        replica_vt_v=float(1 / slope),
        sense_ohm=float(np.sum(sense * current) / np.sum(current ** 2)),
        ref_ohm=float(np.mean(sweep.ref[codes.start:codes.stop]) / sweep.iref),
        fit_rms_pct=float(100 * np.sqrt(np.mean((law / current - 1) ** 2))),
        codes=codes,
    )


# COMPARATOR
def comparator_deck(corner, vbias, iref):
    return [
        f"Molvane comparator offset and decision time at {corner.name}",
        f".include {corner.header}",
        f".include {corner.netlist}",
        "",
        "* SUPPLY AND REFERENCE",
        f"Vvdd vdd_source 0 {corner.vdd}",
        "Rvdd vdd_source vdd 0.2",
        f"Iref iref 0 {iref:.6g}",
        "",
        "* REPLICA AS THE INPUT SOURCE",
        "* vbias is vlow until the phase step, then vtrial, and back to vlow at the",
        "* second step. Each step falls in a clock-low phase.",
        f"Vlow vlow 0 {vbias:.6f}",
        f"Vtrial vtrial 0 {vbias:.6f}",
        f"Vphase phase 0 PWL(0 0 {CLOCK_DELAY + 0.6 * CLOCK_PERIOD:.4g} 0 "
        f"{CLOCK_DELAY + 0.6 * CLOCK_PERIOD + 1e-9:.4g} 1 {CLOCK_DELAY + 1.6 * CLOCK_PERIOD:.4g} 1 "
        f"{CLOCK_DELAY + 1.6 * CLOCK_PERIOD + 1e-9:.4g} 0)",
        "Bvbias vbias_source 0 V = v(vlow) + (v(vtrial) - v(vlow)) * v(phase)",
        f"Rvbias vbias_source vbias {VBIAS_SOURCE_OHM}",
        "xreplica vbias sense ref iref vdd 0 replica",
        "",
        "* CLOCK THROUGH THE BOUNDARY BUFFER, AND LOAD",
        f"Vclk clk_source 0 PULSE(0 {corner.vdd} {CLOCK_DELAY:.4g} {CLOCK_EDGE:.4g} {CLOCK_EDGE:.4g} "
        f"{CLOCK_PERIOD / 2 - CLOCK_EDGE:.4g} {CLOCK_PERIOD:.4g})",
        "Rclk clk_source cmp_clk_d 1k",
        "xbuf_cmp_clk cmp_clk cmp_clk_d vdd 0 sg13g2_buf_2",
        "xcomparator sense ref cmp_clk cmp vdd 0 comparator",
        "Ccmp cmp 0 5f",
        "",
        ".save v(cmp) v(cmp_clk_d) v(sense) v(ref) v(vbias)",
        ".control",
        "set num_threads=1",
        ".endc",
        ".end",
    ]


class ComparatorRun:
    """The comparator on its replica, with vbias stepped between clock pulses."""

    def __init__(self, corner, vbias, iref):
        path = corner.folder / "model_comparator.sp"
        path.write_text("\n".join(comparator_deck(corner, vbias, iref)) + "\n")
        self.ngspice = Ngspice(path, corner.folder / "model_comparator.ngspice.log")
        self.ngspice.run()
        self.half = corner.vdd / 2

    def difference(self, vbias):
        """v(sense) - v(ref) at an operating point with vbias held."""
        lines = self.ngspice.run([f"alter vlow dc = {vbias:.7f}", f"alter vtrial dc = {vbias:.7f}",
                                  "op", "print v(sense)-v(ref)"])
        return printed(lines, "v(sense)-v(ref)")

    def vbias_for(self, target, guess, slope):
        """vbias whose difference is target, by secant steps from guess."""
        points = [(guess, self.difference(guess))]
        step = (target - points[0][1]) / slope
        for _ in range(8):
            vbias = points[-1][0] + step
            points.append((vbias, self.difference(vbias)))
            if abs(points[-1][1] - target) < 0.02e-3:
                return vbias
            (v0, d0), (v1, d1) = points[-2:]
            step = (target - d1) * (v1 - v0) / (d1 - d0)
        raise SimulationError(f"no vbias found for v(sense) - v(ref) = {1e3 * target:.1f} mV")

    def decides_high(self, low, trial):
        """cmp after the second decision, the first at vlow."""
        stop = CLOCK_DELAY + 1.5 * CLOCK_PERIOD
        lines = self.ngspice.run([f"alter vlow dc = {low:.7f}", f"alter vtrial dc = {trial:.7f}",
                                  f"tran 20p {stop:.4g} 0 {MOST_STEP:.4g}",
                                  f"meas tran cmp_end find v(cmp) at={stop:.4g}"])
        level = printed(lines, "cmp_end")
        if abs(level - self.half) < 0.4 * self.half:
            raise SimulationError(f"cmp at {level:.3f} V is no logic level")
        return level > self.half

    def decision_ns(self, low, high):
        """Logic clock edge to cmp at half supply, rising and falling, at +-DECISION_MV."""
        stop = CLOCK_DELAY + 2.5 * CLOCK_PERIOD
        half = f"{self.half:.6g}"
        lines = self.ngspice.run([
            f"alter vlow dc = {low:.7f}", f"alter vtrial dc = {high:.7f}",
            f"tran 20p {stop:.4g} 0 {MOST_STEP:.4g}",
            f"meas tran clock_up when v(cmp_clk_d)={half} rise=2",
            f"meas tran cmp_up when v(cmp)={half} rise=last",
            f"meas tran clock_down when v(cmp_clk_d)={half} rise=3",
            f"meas tran cmp_down when v(cmp)={half} fall=last"])
        rising = printed(lines, "cmp_up") - printed(lines, "clock_up")
        falling = printed(lines, "cmp_down") - printed(lines, "clock_down")
        if not (0 < rising < CLOCK_PERIOD / 2 and 0 < falling < CLOCK_PERIOD / 2):
            raise SimulationError(f"cmp did not follow the clock: {rising:g} s, {falling:g} s")
        return 1e9 * rising, 1e9 * falling

    def close(self):
        self.ngspice.close()


def measure_comparator(corner, sweep, code):
    """Offset by bisection of vbias between -DECISION_MV and +DECISION_MV, then the decision time."""
    difference = sweep.sense - sweep.ref
    step = slice(max(code - 2, 0), min(code + 2, 63) + 1)
    slope = np.polyfit(sweep.vbias[step], difference[step], 1)[0]
    guess = float(sweep.vbias[code])
    comparator = ComparatorRun(corner, guess, sweep.iref)
    try:
        low = comparator.vbias_for(-DECISION_MV * 1e-3, guess, slope)
        high = comparator.vbias_for(DECISION_MV * 1e-3, guess, slope)
        if comparator.decides_high(low, low) or not comparator.decides_high(low, high):
            raise SimulationError(f"the comparator does not tell -{DECISION_MV:g} from "
                                  f"+{DECISION_MV:g} mV")
        below, above = low, high
        for _ in range(OFFSET_STEPS):
            middle = 0.5 * (below + above)
            if comparator.decides_high(low, middle):
                above = middle
            else:
                below = middle
        flip = comparator.difference(0.5 * (below + above))
        rising, falling = comparator.decision_ns(low, high)
    finally:
        comparator.close()
    return -flip, rising, falling


# TABLES
def rf_table(levels):
    """AM-AM and AM-PM on a grid of TABLE_STEP_DB in input power, straight lines in dB between levels."""
    pin = levels.pin_dbm
    grid = np.arange(pin[0], pin[-1], TABLE_STEP_DB)
    grid = np.append(grid, pin[-1]) if pin[-1] - grid[-1] > 0.1 * TABLE_STEP_DB else \
        np.append(grid[:-1], pin[-1])
    gain = np.interp(grid, pin, levels.gain_db)
    phase = np.interp(grid, pin, np.degrees(np.unwrap(levels.phase)))
    amplitude_in = np.sqrt(1e-3 * 10 ** (grid / 10))
    return amplitude_in, amplitude_in * 10 ** (gain / 20), phase


def write_rf_table(path, corner, table):
    lines = [f"# generated by benches/model.py at {corner.name} from its transistor stair"]
    for name, values in zip(("amplitude_in_sqrtw", "amplitude_out_sqrtw", "phase_deg"), table):
        lines += [f"{name} {index} {value:.9e}" for index, value in enumerate(values)]
    Path(path).write_text("\n".join(lines) + "\n")


def write_cal_table(path, sweep, fit, offset_v, decision_ns):
    lines = [f"vbias_v {code} {value:.9e}" for code, value in enumerate(sweep.vbias)]
    scalars = {"vbias_off_v": sweep.vbias_off, "replica_is_a": fit.replica_is_a,
               "replica_vt_v": fit.replica_vt_v, "sense_ohm": fit.sense_ohm, "iref_a": sweep.iref,
               "ref_ohm": fit.ref_ohm, "offset_v": offset_v, "decision_ns": decision_ns}
    lines += [f"{name} 0 {value:.9e}" for name, value in scalars.items()]
    Path(path).write_text("\n".join(lines) + "\n")


# ICARUS
def compile_model(folder):
    built = {}
    for top in ("model_rf_tb", "model_cal_tb"):
        target = folder / f"{top}.vvp"
        result = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(target)]
                                + [str(path) for path in MODEL_FILES],
                                capture_output=True, text=True)
        if result.returncode != 0 or not target.exists():
            raise SimulationError(f"iverilog failed for {top}: {result.stderr.strip()}")
        built[top] = target
    return built


def vvp(program, arguments, marker, log):
    result = subprocess.run(["vvp", "-n", str(program)] + arguments, capture_output=True, text=True)
    with open(log, "a") as stream:
        stream.write(result.stdout + result.stderr)
    lines = result.stdout.splitlines()
    if result.returncode != 0 or marker not in lines:
        problem = (result.stdout + result.stderr).strip().splitlines()
        raise SimulationError(f"vvp {Path(program).name} failed: {problem[-1] if problem else 'no output'}")
    return lines


def count(lines, name):
    pattern = re.compile(rf"^{name} = (\d+)$")
    found = [int(match.group(1)) for match in map(pattern.match, lines) if match]
    if len(found) != 1:
        raise SimulationError(f"the model's testbench printed no single '{name}'")
    return found[0]


class RfModel:
    """The RF model in Icarus, one sample file in and one out."""

    def __init__(self, program, table, folder):
        self.program, self.table, self.folder = program, table, folder
        self.log = folder / "model_icarus.log"
        self.log.write_text("")

    def run(self, envelope, name):
        envelope = np.asarray(envelope, complex)
        source, sink = self.folder / f"{name}_in.txt", self.folder / f"{name}_out.txt"
        np.savetxt(source, np.column_stack((envelope.real, envelope.imag)), fmt="%.12e")
        sink.unlink(missing_ok=True)
        lines = vvp(self.program, [f"+table={self.table}", f"+input={source}", f"+output={sink}"],
                    "model_rf_tb done", self.log)
        if count(lines, "samples") != envelope.size:
            raise SimulationError(f"{name}: the model read {count(lines, 'samples')} of "
                                  f"{envelope.size} samples")
        values = np.loadtxt(sink, ndmin=2)
        if values.shape != (envelope.size, 2) or not np.all(np.isfinite(values)):
            raise SimulationError(f"{name}: the model's output is not {envelope.size} finite samples")
        return values[:, 0] + 1j * values[:, 1], count(lines, "over_range")


def model_stair(model, levels):
    """The transistors' input levels through the model, each at its own input phase.

    The last level is the table's last point, so rounding in the files may
    put it just beyond the table, where the model holds that point's values.
    """
    drive = np.sqrt(levels.pin) * np.exp(1j * 0.7 * np.arange(len(levels.pin)))
    output, _ = model.run(drive, "model_stair")
    nothing = np.full(len(drive), np.nan)
    return Levels(np.abs(drive) ** 2, np.abs(output) ** 2, nothing, np.angle(output / drive), nothing)


def model_evm(model, small_signal_gain_db):
    """EVM at EVM_POUT_DBM of average output, the drive corrected until the output is there."""
    symbols = reference_symbols()
    unit = modulate(symbols)
    unit = unit / np.sqrt(mean_power(unit))
    pin_dbm = EVM_POUT_DBM - small_signal_gain_db
    for _ in range(EVM_TRIES):
        drive = unit * np.sqrt(1e-3 * 10 ** (pin_dbm / 10))
        output, over = model.run(drive, "model_ofdm")
        pout_dbm = float(dbm(mean_power(output)))
        if abs(pout_dbm - EVM_POUT_DBM) < EVM_TOLERANCE_DB:
            result = evm(demodulate(output), symbols)
            peak = float(dbm(np.max(np.abs(drive) ** 2)))
            return result, pin_dbm, pout_dbm, peak - pin_dbm, over
        pin_dbm += EVM_POUT_DBM - pout_dbm
    raise SimulationError(f"the OFDM output did not settle at {EVM_POUT_DBM:g} dBm "
                          f"(last {pout_dbm:.3f} dBm)")


def model_calibration(program, table, folder):
    lines = vvp(program, [f"+table={table}"], "model_cal_tb done", folder / "model_icarus.log")
    return count(lines, "cal_code"), count(lines, "cal_err"), count(lines, "ideal_code")


# STAIR FILE
def write_stair(path, steps, transistors, model):
    origin = np.unwrap(transistors.phase)[0]
    phase = np.degrees(np.unwrap(transistors.phase) - origin)
    model_phase = np.degrees(np.unwrap(model.phase) - origin)
    rows = zip([step.available_dbm for step in steps], transistors.pin_dbm, transistors.pout_dbm,
               transistors.gain_db, phase, model.pin_dbm, model.pout_dbm, model.gain_db, model_phase)
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["available_dbm", "pin_dbm", "pout_dbm", "gain_db", "phase_deg",
                         "model_pin_dbm", "model_pout_dbm", "model_gain_db", "model_phase_deg"])
        writer.writerows([f"{value:.6g}" for value in row] for row in rows)


def transistor_stair(corner, hierarchy):
    """The settled stair of LEVELS_DBM, its ngspice CPU seconds and its trim code."""
    run = power.start(corner, hierarchy, "model", LEVELS_DBM, ["option noopiter"])
    try:
        before = run.ngspice.cpu_seconds()
        steps = power.run_stair(run.ngspice, corner, hierarchy, run.rise, run.quiescent,
                                levels=LEVELS_DBM)
        return steps, run.ngspice.cpu_seconds() - before, run.code
    finally:
        run.ngspice.close()


def transistor_chain(corner, hierarchy):
    """The chain sweep and the comparator's offset and decision times, with the trim code and the
    ngspice CPU seconds at the end of the trim search and of the sweep."""
    run = power.start(corner, hierarchy, "model_chain", LEVELS_DBM, ["option noopiter"])
    try:
        cpu = [run.ngspice.cpu_seconds()]
        sweep = sweep_chain(run, corner, hierarchy)
        cpu.append(run.ngspice.cpu_seconds())
    finally:
        run.ngspice.close()
    offset_v, rising_ns, falling_ns = measure_comparator(corner, sweep, run.code)
    return sweep, offset_v, rising_ns, falling_ns, run.code, cpu


def main():
    corner = Corner()
    hierarchy = Hierarchy(cells=[corner.netlist])
    folder = corner.folder

    # TRANSISTORS
    # The stair and the chain sweep run as two ngspice processes side by side,
    # each with its own trim search, so that the bench's wall time is the
    # longer of the two. Every operating point starts with gmin stepping,
    # because the direct Newton iteration on the whole IP fails anyway.
    # Skipping it gave the same solution to ten digits at tt, in a third of
    # the CPU time.
    with ThreadPoolExecutor(max_workers=2) as pool:
        stair_job = pool.submit(transistor_stair, corner, hierarchy)
        chain_job = pool.submit(transistor_chain, corner, hierarchy)
        steps, stair_cpu, stair_code = stair_job.result()
        sweep, offset_v, rising_ns, falling_ns, code, cpu = chain_job.result()
    if stair_code != code:
        raise SimulationError(f"the stair's trim search found code {stair_code}, the sweep's {code}")

    # TABLES
    transistors = join_levels([step.levels for step in steps])
    summary = summarize(transistors)
    fit = fit_chain(sweep, code)
    rf_path, cal_path = folder / "model_rf.txt", folder / "model_cal.txt"
    write_rf_table(rf_path, corner, rf_table(transistors))
    write_cal_table(cal_path, sweep, fit, offset_v, max(rising_ns, falling_ns))
    print(f"model_cal.txt: generated by benches/model.py at {corner.name}; its loader takes no comments")

    # MODEL
    programs = compile_model(folder)
    model = RfModel(programs["model_rf_tb"], rf_path, folder)
    modelled = model_stair(model, transistors)
    _, psat_model = compression_point(modelled)
    write_stair(folder / "model_stair.csv", steps, transistors, modelled)
    result, evm_pin, evm_pout, papr, over = model_evm(model, float(modelled.gain_db[0]))
    cal_code, cal_err, ideal_code = model_calibration(programs["model_cal_tb"], cal_path, folder)

    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    report({
        "psat_err_db": psat_model - summary.psat_dbm,
        "evm_pct": result.percent,
        "psat_model_dbm": psat_model,
        "psat_transistor_dbm": summary.psat_dbm,
        "gain_lin_db": summary.gain_lin_db,
        "model_gain_lin_db": float(modelled.gain_db[0]),
        "ampm_deg": summary.ampm_deg,
        "levels": len(steps),
        "evm_pin_dbm": evm_pin,
        "evm_pout_dbm": evm_pout,
        "evm_papr_db": papr,
        "evm_over_range": over,
        "cal_code_model": cal_code,
        "cal_err_model": cal_err,
        "ideal_code_model": ideal_code,
        "trim_code": code,
        "replica_vt_mv": 1e3 * fit.replica_vt_v,
        "replica_fit_rms_pct": fit.fit_rms_pct,
        "sense_ohm": fit.sense_ohm,
        "ref_ohm": fit.ref_ohm,
        "vbias_code0_v": float(sweep.vbias[0]),
        "vbias_code63_v": float(sweep.vbias[-1]),
        "vbias_off_v": sweep.vbias_off,
        "offset_mv": 1e3 * offset_v,
        "decision_rise_ns": rising_ns,
        "decision_fall_ns": falling_ns,
        "trim_cpu_s": cpu[0],
        "stair_cpu_s": stair_cpu,
        "sweep_cpu_s": cpu[1] - cpu[0],
        "cpu_s": sum(use.ru_utime + use.ru_stime for use in usage),
    })


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        sys.exit(f"model: {error}")
