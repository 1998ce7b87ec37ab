#!/usr/bin/env python3
"""SAR testbenches in Icarus"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
HERE = ROOT / "tests" / "sar"
MODEL = HERE / "cal_model.sv"
RTL = ROOT / "rtl" / "sar_cal.sv"

# Top module, sources and the figure that its last line prints
BENCHES = {
    "bench": ("sar_bench", [MODEL, HERE / "sar_bench.sv", RTL], "errors"),
    "reset": ("sar_reset", [MODEL, HERE / "sar_reset.sv", RTL], "unknowns"),
}


class RunError(Exception):
    pass


def log(message):
    print(f"run: {message}", file=sys.stderr, flush=True)


def figure(output, name):
    """The count on the one line 'name = N' of a simulation's output."""
    candidates = re.findall(rf"^\s*{re.escape(name)}\s*=.*$", output, re.MULTILINE)
    if not candidates:
        raise RunError(f"the output has no line '{name} = N'")
    if len(candidates) > 1:
        raise RunError(f"the output has {len(candidates)} lines '{name} = N'")
    match = re.fullmatch(rf"\s*{re.escape(name)} = (\d+)\s*", candidates[0])
    if match is None:
        raise RunError(f"unreadable figure line '{candidates[0].strip()}'")
    return int(match.group(1))


def build(top, sources, folder):
    """Compile the sources into a vvp image in the folder."""
    image = folder / f"{top}.vvp"
    image.unlink(missing_ok=True)
    # The RTL has no timescale of its own and takes the testbench's 1 ns / 1 ps.
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", top, "-o", str(image)]
    command += [str(source) for source in sources]
    log(f"compiling {top}")
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise RunError(f"iverilog did not start: {error}") from error
    sys.stderr.write(result.stdout + result.stderr)
    if result.returncode != 0 or not image.is_file():
        raise RunError(f"iverilog failed on {top} (exit {result.returncode})")
    return image


def simulate(image, folder):
    """Run the image in vvp, pass its output through and return it."""
    log(f"simulating {image.name}")
    lines = []
    try:
        with subprocess.Popen(["vvp", "-n", str(image)], cwd=folder, stdout=subprocess.PIPE,
                              text=True) as process:
            for line in process.stdout:
                sys.stdout.write(line)
                lines.append(line)
    except OSError as error:
        raise RunError(f"vvp did not start: {error}") from error
    sys.stdout.flush()
    if process.returncode != 0:
        raise RunError(f"vvp failed on {image.name} (exit {process.returncode})")
    return "".join(lines)


def run(top, sources, name, folder):
    """Compile and simulate one testbench and return its figure."""
    folder.mkdir(parents=True, exist_ok=True)
    image = build(top, sources, folder)
    count = figure(simulate(image, folder), name)
    log(f"{top} finished with {count} {name}")
    return count


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run a SAR testbench in Icarus.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    arguments = parser.parse_args(argv)
    top, sources, name = BENCHES[arguments.bench]
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "sar" / top)
    # A count above zero still exits 0: the figure is judged by signoff, which takes a failed run for a crash.
    try:
        run(top, sources, name, folder)
    except RunError as error:
        log(f"error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
