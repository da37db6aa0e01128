#!/usr/bin/env python3
"""Compile and run a nevbuf_seq logic bench in Icarus Verilog"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
BENCHES = {
    "seq_bench": ("nevbuf_seq_tb", "failures"),
    "seq_reset": ("nevbuf_seq_reset_tb", "unknowns"),
}


class BenchError(Exception):
    pass


def progress(message):
    print(f"run_bench: {message}", flush=True)


def read_figure(text, figure):
    """Return the value of the one 'figure = N' line in a simulation's output."""
    pattern = re.compile(rf"{figure} = (\S+)")
    values = [match.group(1) for line in text.splitlines() if (match := pattern.fullmatch(line.strip()))]
    if not values:
        raise BenchError(f"the simulation printed no '{figure} = N' line")
    if len(values) > 1:
        raise BenchError(f"the simulation printed {len(values)} '{figure} = N' lines")
    if not values[0].isdigit():
        raise BenchError(f"'{figure} = {values[0]}' is not a count")
    return int(values[0])


def run(command, cwd):
    progress(" ".join(command))
    result = subprocess.run(command, cwd=cwd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    print(result.stdout, end="", flush=True)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}")
    return result.stdout


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--work", type=Path, default=os.environ.get("SIGNOFF_DIR"),
                        help="folder for the compiled bench (default $SIGNOFF_DIR)")
    args = parser.parse_args()
    top, figure = BENCHES[args.bench]

    try:
        if args.work is None:
            raise BenchError("give --work or set SIGNOFF_DIR")
        for tool in ("iverilog", "vvp"):
            if shutil.which(tool) is None:
                raise BenchError(f"{tool} is not on PATH")
        args.work.mkdir(parents=True, exist_ok=True)
        compiled = args.work.resolve() / f"{args.bench}.vvp"
        compiled.unlink(missing_ok=True)

        sources = [str(RTL / "nevbuf_seq.sv"), str(RTL / f"{top}.sv")]
        run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(compiled), *sources], args.work)
        output = run(["vvp", "-N", str(compiled)], args.work)
        value = read_figure(output, figure)
    except (BenchError, OSError) as error:
        print(f"run_bench: error: {error}", file=sys.stderr)
        return 1
    progress(f"{args.bench} finished with {figure} {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
