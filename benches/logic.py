#!/usr/bin/env python3

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent

# testbench, sources, figure, and the pattern of the lines that make up the figure
TESTBENCHES = [
    ("logic", ["tb/sirocco_logic_tb.sv", "model/sirocco_model.sv", "rtl/sirocco_ctrl.sv"],
     "failures", re.compile(r"failure: ")),
    ("reset", ["tb/sirocco_reset_tb.sv", "rtl/sirocco_ctrl.sv"],
     "reset_unknowns", re.compile(r"unknown: \S+, (\d+) of \d+ bits$")),
]


class BenchError(Exception):
    pass


def tool(command, folder, log):
    try:
        result = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE,
                                stderr=subprocess.STDOUT, text=True)
    except OSError as error:
        raise BenchError(f"{command[0]} did not start: {error}") from None
    (folder / log).write_text(result.stdout)
    if result.returncode != 0:
        tail = "\n".join(result.stdout.splitlines()[-20:])
        raise BenchError(f"{' '.join(command)} exited with {result.returncode}:\n{tail}")
    return result.stdout


# The figure's line is printed last, so a run that stops early has none. Its value must
# also agree with the lines printed before it.
def read_figure(output, figure, detail):
    lines = output.splitlines()
    found = [line for line in lines if line.startswith(figure)]
    if not found:
        raise BenchError(f"no '{figure} = N' line: the testbench did not reach its end")
    if len(found) > 1:
        raise BenchError(f"{len(found)} lines start with {figure}")
    match = re.fullmatch(rf"{figure} = (\d+)", found[0].strip())
    if not match:
        raise BenchError(f"cannot read {found[0]!r}")
    value = int(match.group(1))

    matches = [detail.match(line) for line in lines]
    matches = [item for item in matches if item]
    listed = sum(int(item.group(1)) for item in matches) if detail.groups else len(matches)
    if listed != value:
        raise BenchError(f"{figure} = {value}, but the lines before it add up to {listed}")
    return value


def run(name, sources, figure, detail, folder):
    executable = f"{name}.vvp"
    tool(["iverilog", "-g2012", "-o", executable] + [str(ROOT / source) for source in sources],
         folder, f"{name}_compile.log")
    output = tool(["vvp", "-n", executable], folder, f"{name}.log")
    return read_figure(output, figure, detail)


def main():
    if len(sys.argv) > 2:
        sys.exit(f"usage: {sys.argv[0]} [FOLDER]")
    folder = sys.argv[1] if len(sys.argv) == 2 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("no folder: give one, or set SIGNOFF_DIR")
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    errors = []
    for name, sources, figure, detail in TESTBENCHES:
        try:
            value = run(name, sources, figure, detail, folder)
        except BenchError as error:
            errors.append(f"{name}: {error}")
            continue
        print(f"{figure} = {value}", flush=True)

    for error in errors:
        print(error, file=sys.stderr)
    if errors:
        sys.exit(1)


if __name__ == "__main__":
    main()
