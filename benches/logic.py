#!/usr/bin/env python3
"""Amris trim register logic bench"""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "amris_trim_reg.sv"
TESTBENCHES = ROOT / "benches" / "logic"

# each testbench and the figures that it prints
FIGURES = {
    "register": ("logic_checks", "logic_failures", "directed_checks", "directed_failures"),
    "reset": ("reset_x_cycles", "reset_code"),
}


class LogicError(Exception):
    pass


def read_figures(text, names):
    """Figures of a testbench log, each printed on exactly one line as a whole number."""
    figures = {}
    for name in names:
        lines = re.findall(rf"^{name}\s*=(.*)$", text, re.MULTILINE)
        if len(lines) != 1:
            raise LogicError(f"{name} printed {len(lines)} times, not once")
        value = lines[0].strip()
        if not re.fullmatch(r"-?\d+", value):
            raise LogicError(f"{name} reads '{value}', not a whole number")
        figures[name] = int(value)
    return figures


def run_tool(command, log):
    done = subprocess.run(command, capture_output=True, text=True, errors="replace")
    text = done.stdout + done.stderr
    log.write_text(text)
    if done.returncode != 0:
        raise LogicError(f"{command[0]} stopped with exit code {done.returncode}, log in {log}:\n{text.strip()}")
    return text


def simulate(name, folder):
    """Log of one testbench, compiled with the register and run."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise LogicError(f"{tool} is not on PATH")
    source = TESTBENCHES / f"{name}_tb.sv"
    compiled = folder / f"{name}.vvp"

    print(f"compiling {source.name} with {RTL.name}", flush=True)
    compiled.unlink(missing_ok=True)
    run_tool(["iverilog", "-g2012", "-Wall", "-s", f"{name}_tb", "-o", str(compiled), str(source), str(RTL)],
             folder / f"{name}_compile.log")

    print(f"running {compiled.name}", flush=True)
    return run_tool(["vvp", "-n", str(compiled)], folder / f"{name}.log")


def main(argv):
    if len(argv) > 2:
        print("usage: logic.py [FOLDER]", file=sys.stderr)
        return 2
    folder = argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("logic bench failed: no folder given and SIGNOFF_DIR is not set")
        return 2
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    figures = {}
    try:
        for name, names in FIGURES.items():
            text = simulate(name, folder)
            for line in text.splitlines():
                if not any(re.match(rf"{figure}\s*=", line) for figure in names):
                    print(f"  {line}")
            figures.update(read_figures(text, names))
    except LogicError as error:
        print(f"logic bench failed: {error}")
        return 1

    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
