"""Transconductance of every cell in place, filter and replica."""

import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import calibrate  # noqa: E402
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
INSTANCE = re.compile(r"^(xgm\d?)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(.*\bgm_cell)\s*$")
VALUE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)", re.M)


BenchError = calibrate.BenchError


def joined_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def damped_biquads(text):
    """The biquads of the filter netlist that a resistor damps (instances of biquad_rd)."""
    damped = []
    for line in joined_lines(text):
        words = line.split()
        if not words or not re.fullmatch(r"xbq[12]", words[0].lower()):
            continue
        kind = [word.lower() for word in words if "=" not in word][-1]
        if kind not in ("biquad", "biquad_rd"):
            raise BenchError(f"{words[0]} is a {kind}, neither biquad nor biquad_rd")
        if kind == "biquad_rd":
            damped.append(words[0].lower()[1:])
    return damped


def filter_cells(text):
    """(biquad, cell) of every gm_cell in the filter netlist; a damped biquad has no cell 2."""
    damped = damped_biquads(text)
    return [(biquad, cell) for biquad in (1, 2) for cell in (1, 2, 3, 4)
            if not (cell == 2 and f"bq{biquad}" in damped)]


def rewrite(text, replace):
    """Replace every gm_cell instance line of a netlist; return the text and the count."""
    lines = []
    found = 0
    for line in text.splitlines():
        match = INSTANCE.match(line)
        if match:
            lines += replace(*match.groups())
            found += 1
        else:
            lines.append(line)
    return "\n".join(lines) + "\n", found


def sensed(text, name):
    """Put a 0 V source in series with each gm_cell output of a netlist.

    Only voltage sources are added, so the kit draws its mismatch in the same
    order as in the calibrate bench and a sample here is the same die there.
    """
    def replace(instance, inp, inn, outp, outn, rest):
        return [
            f"{instance} {inp} {inn} {instance}_sp {instance}_sn {rest}",
            f"vs{instance}p {instance}_sp {outp} 0",
            f"vs{instance}n {instance}_sn {outn} 0",
        ]

    result, found = rewrite(text, replace)
    if found == 0:
        raise BenchError(f"no gm_cell instance found in {name}")
    return result


def replica_held(text):
    """Hold the replica cell's outputs at vcmr and drive its inputs in series."""
    def replace(instance, inp, inn, outp, outn, rest):
        return [
            f"{instance} {instance}_ip {instance}_in {instance}_sp {instance}_sn {rest}",
            f"vd{instance}p {instance}_ip {inp} dc 0 ac 0.5",
            f"vd{instance}n {instance}_in {inn} dc 0 ac 0.5 180",
            f"vs{instance}p {instance}_sp {outp} 0",
            f"vs{instance}n {instance}_sn {outn} 0",
            f"eh{instance}p {outp} vss vcmr vss 1",
            f"eh{instance}n {outn} vss vcmr vss 1",
        ]

    result, found = rewrite(text, replace)
    if found != 1:
        raise BenchError(f"expected one gm_cell in the replica, found {found}")
    return result


def deck(header, netlist, folder, vdd, cells):
    filter_path = "xcore.xfilt"
    inputs = {1: ("inp", "inn"), 2: (f"{filter_path}.midp", f"{filter_path}.midn")}
    outputs = {1: (f"{filter_path}.midp", f"{filter_path}.midn"), 2: ("xcore.fp", "xcore.fn")}
    gains, probes, names = [], [], []
    for biquad, cell in cells:
        path = f"{filter_path}.xbq{biquad}"
        node1 = (f"{path}.n1p", f"{path}.n1n")
        source = {1: inputs[biquad], 2: node1, 3: node1, 4: outputs[biquad]}[cell]
        name = f"gm_bq{biquad}_{cell}"
        sense = f"v.{path}.vsxgm{cell}"
        gains.append(f"let {name} = mag((i({sense}p) - i({sense}n)) / (2 * (v({source[0]}) - v({source[1]})))) * 1e6")
        probes.append((name, f"{path}.xgm{cell}"))
        names.append(name)
    sense = "v.xcore.xrep.vsxgm"
    gains.append(f"let gm_replica = mag((i({sense}p) - i({sense}n)) / 2) * 1e6")
    probes.append(("gm_replica", "xcore.xrep.xgm"))
    names.append("gm_replica")

    operating = []
    for name, cell in probes:
        tag = name[3:]
        operating.append(f"let cnp_{tag} = v({cell}.cnp)")
        operating.append(f"let cnn_{tag} = v({cell}.cnn)")
        operating.append(f"echo copy_drain_{tag}_v = $&cnp_{tag} $&cnn_{tag}")
    return f"""santrimfilter cells in place
.include "{header}"
.include "{netlist}"
.include "{folder / 'biquad_sensed.spice'}"
.include "{ROOT / 'spice' / 'filter.spice'}"
.include "{folder / 'replica_held.spice'}"
.include "{ROOT / 'spice' / 'santrimfilter.spice'}"

{calibrate.core_fixture(calibrate.MIDDLE_CODE, vdd, 0, 'middle code, replica powered with its window shut')}
.control
op
{chr(10).join(operating)}
ac lin 1 100k 100k
{chr(10).join(gains)}
print {' '.join(names)}
ac dec 200 1meg 30meg
let h = v(outp) - v(outn)
wrdata response.txt real(h) imag(h)
.endc
.end
"""


def main():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"run under signoff: {', '.join(missing)} not set")
    header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    folder, vdd = Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"])

    # Write the sensed copies of the parents
    (folder / "biquad_sensed.spice").write_text(sensed((ROOT / "spice" / "biquad.spice").read_text(), "biquad"))
    (folder / "replica_held.spice").write_text(replica_held((ROOT / "spice" / "replica.spice").read_text()))

    # Run the operating point and both sweeps
    print("cell_gm: operating point and AC at 100 kHz", file=sys.stderr)
    cells = filter_cells((ROOT / "spice" / "filter.spice").read_text())
    (folder / "cells.sp").write_text(deck(header, netlist, folder, vdd, cells))
    done = subprocess.run(["ngspice", "-b", "cells.sp"], cwd=folder, capture_output=True, text=True)
    output = done.stdout + done.stderr
    (folder / "cells.log").write_text(output)
    if done.returncode != 0:
        raise BenchError(f"ngspice exited with {done.returncode}; see {folder / 'cells.log'}")
    for line in output.splitlines():
        if re.search(r"^\s*(Error|ERROR|error:)|Timestep too small|simulation\(s\) aborted|failed!", line):
            raise BenchError(f"ngspice: {line.strip()}")

    # Collect the cell figures
    values = {key.lower(): float(value) for key, value in VALUE.findall(output)}
    gains = {}
    for biquad, cell in cells:
        gains[f"bq{biquad}_{cell}"] = values.get(f"gm_bq{biquad}_{cell}")
    gains["replica"] = values.get("gm_replica")
    absent = [name for name, value in gains.items() if value is None]
    if absent:
        raise BenchError(f"no Gm for {', '.join(absent)}")
    drains = re.findall(r"^copy_drain_(\w+)_v = ([-+0-9.eE]+) ([-+0-9.eE]+)", output, re.M)
    if len(drains) != len(gains):
        raise BenchError(f"found the copy drains of {len(drains)} cells, expected {len(gains)}")

    # Report each cell, then the spread
    filter_mean = sum(gains[f"bq{b}_{c}"] for b, c in cells) / len(cells)
    for name, value in gains.items():
        print(f"gm_{name}_us = {value:.3f}")
    for name, positive, negative in drains:
        print(f"copy_drain_{name}_v = {min(float(positive), float(negative)):.4f}")
    every = list(gains.values())
    print(f"gm_filter_mean_us = {filter_mean:.3f}")
    print(f"gm_spread_pct = {(max(every) - min(every)) / filter_mean * 100:.3f}")
    print(f"replica_vs_filter_pct = {(gains['replica'] / filter_mean - 1) * 100:.3f}")
    print(f"copy_drain_min_v = {min(min(float(p), float(n)) for _, p, n in drains):.4f}")
    frequency, response = sweep(folder / "response.txt")
    print(f"f3db_middle_mhz = {measure.f3db(frequency, response) / 1e6:.4f}")


def sweep(path):
    table = measure.read_columns(path, 4)
    return table[:, 0], table[:, 1] + 1j * table[:, 3]


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError, OSError) as error:
        sys.exit(f"cell_gm: {error}")
