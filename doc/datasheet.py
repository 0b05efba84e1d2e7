import csv
import re
import subprocess
import sys
import tomllib
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from rfmeas import gain_db, mixed_mode, mu, read_plot, s_matrix  # noqa: E402

CORNERS = ["tt", "slow_hot", "slow_cold", "fast_cold"]
LIMITS = ROOT / "signoff" / "molvane.limits.toml"
CONFIG = ROOT / "signoff" / "molvane.toml"
TARGETS = {"doc/datasheet.md": ["results", "quiescent", "model"], "README.md": ["results"]}
SPARAM_STATES = ["sparam_cal.raw", "sparam_full.raw", "sparam_both.raw"]
FIGURE = dict(figsize=(6.4, 3.4), dpi=90)


class DatasheetError(RuntimeError):
    pass


# SIGN-OFF RUN
def corner_of(where):
    """Corner and sample of a values.csv place such as 'tt', 'tt sample 3' or 'tt_sample_3'."""
    match = re.match(r"^([a-z_]+?)(?:(?:_sample_|/| sample )(\d+))?$", where.strip())
    if not match or match.group(1) not in CORNERS:
        raise DatasheetError(f"values.csv: unreadable place '{where}'")
    return match.group(1), (int(match.group(2)) if match.group(2) else None)


def read_values(run):
    path = run / "spec" / "values.csv"
    if not path.is_file():
        raise DatasheetError(f"no {path} (run signoff run {CONFIG.relative_to(ROOT)} first)")
    values = {}
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise DatasheetError(f"{path} holds no figure")
    for row in rows:
        corner, sample = corner_of(row["where"])
        try:
            value = float(row["value"])
        except ValueError:
            raise DatasheetError(f"{path}: '{row['value']}' of {row['row']} is not a number") from None
        values.setdefault(row["row"], {}).setdefault(corner, []).append((sample, value, row["netlist"]))
    return values


def drawn_cells():
    config = tomllib.loads(CONFIG.read_text())
    return {cell["name"] for cell in config.get("cell", []) if cell.get("layout")}


def origin(spec, netlists):
    bench = spec["figure"].split(".")[0]
    if bench == "model":
        return "model"
    if bench in ("logic", "reset"):
        return "RTL"
    if bench == "flow":
        return "routed logic"
    if "extracted" in netlists:
        return "extracted"
    drawn = sorted(drawn_cells())
    if not drawn:
        return "schematic"
    return "cores extracted" if len(drawn) > 1 else f"{drawn[0]} extracted"


def number(value):
    if float(value).is_integer() or abs(value) >= 100:
        return f"{value:.0f}"
    return f"{value:.2f}" if abs(value) >= 10 else f"{value:#.4g}"


def bound(spec):
    if "min" in spec and "max" in spec:
        return f"{spec['min']:g} to {spec['max']:g}"
    if "min" in spec:
        return f"at least {spec['min']:g}"
    if "max" in spec:
        return f"at most {spec['max']:g}"
    return "printed"


def holds(spec, value):
    return spec.get("min", -np.inf) <= value <= spec.get("max", np.inf)


def results_table(values):
    specs = tomllib.loads(LIMITS.read_text())["spec"]
    lines = ["| row | unit | limit | " + " | ".join(CORNERS) + " | figure from | status |",
             "|---" * (len(CORNERS) + 5) + "|"]
    for spec in specs:
        found = values.get(spec["name"], {})
        corners = spec.get("corners", CORNERS)
        cells, verdicts, netlists = [], [], set()
        for corner in CORNERS:
            entries = found.get(corner, [])
            if corner not in corners:
                cells.append("")
                continue
            if not entries:
                cells.append("not run")
                verdicts.append(None)
                continue
            numbers = [value for _, value, _ in entries]
            netlists.update(netlist for _, _, netlist in entries)
            low, high = min(numbers), max(numbers)
            cells.append(number(low) if len(numbers) == 1 else f"{number(low)} to {number(high)}")
            verdicts += [holds(spec, value) for value in numbers]
        if None in verdicts:
            status = "not run at every corner"
        elif spec.get("stretch"):
            status = "stretch, " + ("met" if all(verdicts) else "missed") if bound(spec) != "printed" \
                else "printed"
        else:
            status = "met" if all(verdicts) else "missed"
        unit = spec.get("unit", "")
        lines.append(f"| {spec['name']} | {unit} | {bound(spec)} | " + " | ".join(cells)
                     + f" | {origin(spec, netlists)} | {status} |")
    return lines


def sample_folders(run, bench, corner):
    """Run folders of one bench at one corner: the nominal run first, then the samples."""
    folder = run / "spec" / bench
    found = sorted(path for path in folder.glob(f"{corner}*") if path.is_dir()
                   and re.fullmatch(rf"{corner}(_sample_\d+)?", path.name))
    if not found:
        raise DatasheetError(f"no run folder of {bench} at {corner} under {folder}")
    return found


def printed_figure(folder, name):
    for log in ("run.log", "command.log"):
        path = folder / log
        if path.is_file():
            found = re.findall(rf"^\s*{name}\s*=\s*(\S+)", path.read_text(errors="replace"), re.M)
            if found:
                return float(found[-1])
    raise DatasheetError(f"{folder} printed no {name}")


def quiescent_table(run):
    lines = ["| corner | runs | nominal, mW | lowest, mW | highest, mW | above 70 mW |",
             "|---|---|---|---|---|---|"]
    for corner in CORNERS:
        folders = sample_folders(run, "calibrate", corner)
        powers = [printed_figure(folder, "pq_mw") for folder in folders]
        nominal = [power for folder, power in zip(folders, powers) if folder.name == corner]
        if len(nominal) != 1:
            raise DatasheetError(f"no nominal calibrate run at {corner}")
        lines.append(f"| {corner} | {len(powers)} | {nominal[0]:.1f} | {min(powers):.1f} | "
                     f"{max(powers):.1f} | {sum(power > 70 for power in powers)} |")
    return lines


def model_table(run):
    names = ["psat_transistor_dbm", "psat_model_dbm", "psat_err_db", "evm_pct", "cpu_s"]
    lines = ["| corner | Psat, transistors, dBm | Psat, model, dBm | model minus transistors, dB "
             "| EVM, % | bench CPU, s |", "|---|---|---|---|---|---|"]
    for corner in CORNERS:
        folder = run / "spec" / "model" / corner
        figures = [printed_figure(folder, name) for name in names]
        transistors, model, error, evm, cpu = figures
        lines.append(f"| {corner} | {transistors:.2f} | {model:.2f} | {error:+.3f} | {evm:.2f} | {cpu:.0f} |")
    return lines


# PLOTS
def finish(figure, axes, path, columns=1):
    for axis in axes:
        axis.grid(True, linewidth=0.3)
        axis.legend(fontsize=7, ncol=columns)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def plot_sparam(run, path):
    figure, (left, right) = plt.subplots(1, 2, **FIGURE)
    for corner in CORNERS:
        folder = run / "spec" / "sparam" / corner
        lowest = None
        for state in SPARAM_STATES:
            frequency, s3 = s_matrix(read_plot(folder / state), 3)
            differential, common = mixed_mode(s3)
            both = np.minimum(mu(differential), mu(common))
            lowest = both if lowest is None else np.minimum(lowest, both)
            if state == SPARAM_STATES[0]:
                left.plot(frequency / 1e9, gain_db(differential), label=corner)
        right.plot(frequency / 1e9, lowest, label=corner)
    left.set(xlabel="frequency, GHz", ylabel="S21, dB", title="gain, calibrated")
    right.set(xlabel="frequency, GHz", ylabel="mu", title="lowest mu, three bias states")
    right.axhline(1, color="k", linewidth=0.8)
    finish(figure, (left, right), path)


def read_levels(folder, name):
    path = folder / name
    if not path.is_file():
        raise DatasheetError(f"no {path}")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise DatasheetError(f"{path} holds no level")
    return {key: np.array([float(row[key]) for row in rows]) for key in rows[0]}


def plot_power(run, path):
    figure, (left, right) = plt.subplots(1, 2, **FIGURE)
    for corner in CORNERS:
        levels = read_levels(run / "spec" / "power" / corner, "power_levels.csv")
        left.plot(levels["pin_dbm"], levels["pout_dbm"], marker=".", label=corner)
        right.plot(levels["pin_dbm"], levels["pae_pct"], marker=".", label=corner)
    left.set(xlabel="Pin, dBm", ylabel="Pout, dBm", title="output power")
    right.set(xlabel="Pin, dBm", ylabel="PAE, %", title="power-added efficiency")
    finish(figure, (left, right), path)


def plot_ampm(run, path):
    figure, axis = plt.subplots(**FIGURE)
    for corner in CORNERS:
        levels = read_levels(run / "spec" / "power" / corner, "power_levels.csv")
        phase = np.degrees(np.unwrap(np.radians(levels["phase_deg"])))
        axis.plot(levels["pout_dbm"], phase - phase[0], marker=".", label=corner)
    axis.set(xlabel="Pout, dBm", ylabel="phase change, deg", title="AM-PM")
    finish(figure, (axis,), path)


def plot_calibration(run, path):
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.2), dpi=90)
    for corner in CORNERS:
        plot = read_plot(run / "spec" / "calibrate" / corner / "calibrate.raw")
        time = np.real(plot.scale) * 1e6
        half = 0.5 * np.max(np.real(plot["v(en)"]))
        code = sum((np.real(plot[f"v(code{bit})"]) > half) * 2 ** bit for bit in range(6))
        top.step(time, code, where="post", label=corner)
        bottom.plot(time, np.real(plot["v(xdut.xanalog.vbias)"]), label=corner)
    top.set(ylabel="code", title="calibration from enable (en rises at 0.2 us)")
    bottom.set(xlabel="time, us", ylabel="vbias, V")
    finish(figure, (top, bottom), path, columns=4)


PLOTS = {"doc/datasheet_sparam.png": plot_sparam, "doc/datasheet_power.png": plot_power,
         "doc/datasheet_ampm.png": plot_ampm, "doc/datasheet_calibration.png": plot_calibration}


# DOCUMENTS
def provenance(run):
    """Where the figures come from: the run's folder and the commit of the checkout that holds it."""
    top = subprocess.run(["git", "rev-parse", "--show-toplevel"], cwd=run, text=True,
                         capture_output=True).stdout.strip()
    if not top:
        raise DatasheetError(f"{run} is not inside a checkout, so its commit is not known")
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=top, text=True,
                            capture_output=True).stdout.strip() or "unknown"
    dirty = subprocess.run(["git", "diff", "--quiet", "HEAD", "--", "benches", "rfmeas", "rtl",
                            "spice", "xschem", "layout", "signoff", "flow"], cwd=top).returncode
    if dirty:
        commit += " with local changes"
    made = datetime.fromtimestamp((run / "spec" / "values.csv").stat().st_mtime, timezone.utc)
    return (f"Written by doc/datasheet.py (`make datasheet`) from the sign-off run in "
            f"{run.relative_to(ROOT) if run.is_relative_to(ROOT) else run} "
            f"(`signoff run {CONFIG.relative_to(ROOT)}`, finished {made:%Y-%m-%d %H:%M} UTC, "
            f"commit {commit}).")


def replace_section(text, name, lines, note):
    begin, end = f"<!-- generated: {name} -->", f"<!-- end of generated: {name} -->"
    pattern = re.compile(re.escape(begin) + ".*?" + re.escape(end), re.S)
    if not pattern.search(text):
        raise DatasheetError(f"no section '{name}' marked in the document")
    body = "\n".join([begin, note, ""] + lines + [end])
    return pattern.sub(lambda _: body, text)


def main(run):
    run = Path(run).resolve()
    values = read_values(run)
    sections = {"results": results_table(values), "quiescent": quiescent_table(run),
                "model": model_table(run)}
    note = provenance(run)
    for target, names in TARGETS.items():
        path = ROOT / target
        text = path.read_text()
        for name in names:
            text = replace_section(text, name, sections[name], note)
        path.write_text(text)
    for target, plot in PLOTS.items():
        plot(run, ROOT / target)
        print(f"wrote {target}")


if __name__ == "__main__":
    if len(sys.argv) > 2:
        sys.exit("usage: datasheet.py [SIGNOFF_RUN_FOLDER]")
    try:
        main(sys.argv[1] if len(sys.argv) == 2 else ROOT / "build" / "signoff" / "molvane")
    except (DatasheetError, OSError, KeyError, ValueError) as error:
        sys.exit(f"datasheet: {error}")
