import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / "cal_search.sv", ROOT / "rtl" / "molvane_model.sv"]
FIGURE = re.compile(r"^(\w+) = (-?\d+)$")


class BenchError(Exception):
    pass


def end_marker(top):
    return f"{top}: end of simulation"


def run(testbench, sources, folder):
    """Compile and run one testbench, returning its figures and its output.

    The top module is named after the file. Figures are 'name = integer'
    lines printed before the end marker.
    """
    testbench = Path(testbench)
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    top = testbench.stem
    image = folder / f"{top}.vvp"

    # COMPILE
    command = ["iverilog", "-g2012", "-s", top, "-o", str(image)]
    command += [str(source) for source in sources] + [str(testbench)]
    build = subprocess.run(command, capture_output=True, text=True)
    (folder / f"{top}.iverilog.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0 or not image.is_file():
        raise BenchError(f"iverilog failed on {testbench.name}:\n{build.stderr.strip()}")

    # SIMULATE
    simulation = subprocess.run(["vvp", "-n", str(image)], cwd=folder,
                                capture_output=True, text=True)
    output = simulation.stdout + simulation.stderr
    (folder / f"{top}.log").write_text(output)
    lines = simulation.stdout.splitlines()
    if simulation.returncode != 0:
        raise BenchError(f"vvp exited with {simulation.returncode}:\n{output.strip()}")

    marker = end_marker(top)
    if marker not in lines:
        raise BenchError(f"{top} did not reach '{marker}'")

    # FIGURES
    figures = {}
    for line in lines[:lines.index(marker)]:
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        if name in figures:
            raise BenchError(f"{top} printed {name} twice")
        figures[name] = int(value)
    if not figures:
        raise BenchError(f"{top} printed no figure")
    return figures, lines


def main():
    parser = argparse.ArgumentParser(description="Run benches/NAME_tb.sv in Icarus.")
    parser.add_argument("name", help="testbench name, for example logic or reset")
    parser.add_argument("--out", type=Path, help="working folder (default $SIGNOFF_DIR, else build/rtl/NAME)")
    arguments = parser.parse_args()

    folder = arguments.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "rtl" / arguments.name
    testbench = ROOT / "benches" / f"{arguments.name}_tb.sv"
    if not testbench.is_file():
        print(f"rtl_bench: no testbench {testbench}", file=sys.stderr)
        return 1

    try:
        figures, lines = run(testbench, SOURCES, folder)
    except BenchError as error:
        print(f"rtl_bench: {error}", file=sys.stderr)
        return 1

    # Everything but the figures goes to stdout first, so that each figure
    # is printed once and only after the run was found complete.
    for line in lines:
        if not FIGURE.match(line):
            print(line)
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
