import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

FLOW = Path(__file__).resolve().parent
ROOT = FLOW.parent
CONFIG = FLOW / "config.mk"
PLATFORM = "ihp-sg13g2"
DESIGN = "cal_search"
CORNERS = ("slow", "fast")
CORES = 2

SLACKS = [f"{check}_slack_{corner}_ns" for check in ("setup", "hold") for corner in CORNERS]
VIOLATIONS = ["drc", "antenna", "unrouted", "max_slew", "max_capacitance", "max_fanout"]
SIZES = ["cells", "registers", "core_area_um2"]


class FlowError(Exception):
    pass


def work_folder():
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    return Path(signoff_dir).resolve() if signoff_dir else ROOT / "build" / "flow" / "run"


def stage_folders(work):
    tail = Path(PLATFORM) / DESIGN / "base"
    return {name: work / name / tail for name in ("logs", "objects", "reports", "results")}


def make_command(work, *targets):
    return ["make", "-f", os.path.join(os.environ["FLOW_HOME"], "Makefile"),
            f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"NUM_CORES={CORES}", *targets]


def flow_environment(work):
    """The caller's environment without a calling make's flags.

    Under `make -j 2 check` the flow inherited MAKEFLAGS, ran its stages in
    parallel and stopped with no rule for 2_1_floorplan.sdc.
    """
    environment = {name: value for name, value in os.environ.items()
                   if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    environment["PWD"] = str(work)
    return environment


def make_variable(work, name):
    result = subprocess.run(make_command(work, f"print-{name}"), cwd=work, env=flow_environment(work),
                            capture_output=True, text=True)
    match = re.search(rf"^{name}: (.*)$", result.stdout, re.MULTILINE)
    if result.returncode != 0 or not match or not match.group(1).split():
        raise FlowError(f"the flow does not define {name}")
    return match.group(1).strip()


def run_flow(work):
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)
    log = work / "flow.log"
    with open(log, "w") as stream:
        result = subprocess.run(make_command(work), cwd=work, env=flow_environment(work),
                                stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        sys.stdout.write("".join(log.read_text(errors="replace").splitlines(True)[-30:]))
        raise FlowError(f"the flow stopped with exit code {result.returncode} (log {log})")


def count_route_drc(report):
    """Entries in the detailed router's own violation report."""
    if not report.is_file():
        raise FlowError(f"missing report {report}")
    return len(re.findall(r"^violation type:", report.read_text(errors="replace"), re.MULTILINE))


def parse_figures(text):
    """The 'figure NAME VALUE' lines of the measurement session, each name once."""
    figures = {}
    for line in text.splitlines():
        if not line.startswith("figure "):
            continue
        parts = line.split()
        if len(parts) != 3:
            raise FlowError(f"unreadable line: {line}")
        name, value = parts[1], parts[2]
        if name in figures:
            raise FlowError(f"{name} printed twice")
        try:
            figures[name] = float(value)
        except ValueError:
            raise FlowError(f"unreadable line: {line}") from None
    for name in SLACKS + VIOLATIONS + SIZES:
        if name not in figures:
            raise FlowError(f"no figure {name}")
        if not math.isfinite(figures[name]):
            raise FlowError(f"{name} is not a number")
    # An unconstrained path reports a slack of about 1e30.
    for name in SLACKS:
        if abs(figures[name]) > 1e6:
            raise FlowError(f"{name} = {figures[name]:g}: nothing is timed")
    for name in VIOLATIONS + ["cells", "registers"]:
        if figures[name] < 0 or figures[name] != int(figures[name]):
            raise FlowError(f"{name} = {figures[name]:g} is no count")
        figures[name] = int(figures[name])
    if figures["registers"] == 0:
        raise FlowError("the netlist holds no registers")
    return figures


def results(figures, route_drc):
    """(name, text) of each printed figure."""
    lines = [("setup_slack_ns", min(figures[f"setup_slack_{corner}_ns"] for corner in CORNERS)),
             ("hold_slack_ns", min(figures[f"hold_slack_{corner}_ns"] for corner in CORNERS))]
    lines += [(name, figures[name]) for name in SLACKS]
    lines = [(name, f"{value:.4f}") for name, value in lines]
    lines.append(("route_drc", str(route_drc)))
    lines += [(name, str(figures[name])) for name in VIOLATIONS]
    lines.append(("violations", str(route_drc + sum(figures[name] for name in VIOLATIONS))))
    lines += [("cells", str(figures["cells"])), ("registers", str(figures["registers"])),
              ("core_area_um2", f"{figures['core_area_um2']:.1f}")]
    return lines


def measure(work, folders):
    environment = flow_environment(work)
    environment.update(RESULTS_DIR=str(folders["results"]), REPORTS_DIR=str(folders["reports"]),
                       CAL_SEARCH_SDC=str(FLOW / "constraint.sdc"))
    for corner in CORNERS:
        name = f"{corner.upper()}_LIB_FILES"
        environment[name] = make_variable(work, name)
    log = folders["logs"] / "measure.log"
    result = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", str(CORES), "-exit",
                             str(FLOW / "measure.tcl")],
                            cwd=work, env=environment, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.stdout.write(result.stderr[-2000:])
        raise FlowError(f"the measurement stopped with exit code {result.returncode} (log {log})")
    return parse_figures(result.stdout)


def main():
    if not os.environ.get("FLOW_HOME"):
        raise FlowError("FLOW_HOME is not set")
    work = work_folder()
    work.mkdir(parents=True, exist_ok=True)
    folders = stage_folders(work)

    started = time.monotonic()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    run_flow(work)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    wall = time.monotonic() - started
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    for name in ("6_final.odb", "6_final.gds", "1_2_yosys.v"):
        if not (folders["results"] / name).is_file():
            raise FlowError(f"the flow left no {name}")
    route_drc = count_route_drc(folders["reports"] / "5_route_drc.rpt")
    figures = measure(work, folders)

    for name, value in results(figures, route_drc):
        print(f"{name} = {value}")
    print(f"flow_wall_s = {wall:.1f}")
    print(f"flow_cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        sys.exit(f"flow: {error}")
