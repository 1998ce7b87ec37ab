"""Noise of the filter by cell position and device role, and the noise deck's node check."""

import math
import os
import re
import sys
from collections import defaultdict
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import node_check  # noqa: E402

# ngspice's own limits in its noise integration (noisedefs.h)
SMALL_EXPONENT = 1e-10
SMALLEST_DENSITY = 1e-38

# largest node common-mode error at the operating point, as the start-up row allows
NODE_LIMIT_MV = 100.0

# largest difference between the generators' sum and ngspice's own total
TOTAL_TOLERANCE = 1e-3

# gm_cell devices by role, matched on the instance name without its unit suffix
ROLES = [
    ("input followers", r"xm1[pn]"),
    ("follower sources", r"xip[pn]|xrsi[pn]|xrsib|xmb[ik]"),
    ("feedback devices", r"xm2[pn]|xrs2[pn]"),
    ("output copies", r"xm9[pn]|xrs9[pn]"),
    ("cross-coupled copies", r"xpf[pn]|xrsf[pn]"),
    ("degeneration", r"xrd[pn]\d*"),
    ("output pfet sources", r"xo[ab][pn]"),
    ("cascodes", r"xc[pn][pn]"),
    ("level shifters", r"xls[pn]|xlk[pn]|xrg[pn]"),
    ("cmfb", r"xc[ab]\d|xcl[sf]|xtc[ab]|xrcm"),
    ("bias and switches", r"xmb\d+|xs\w+|xpd[pn]|xk\w+"),
    ("lead and bypass", r"xcl[pn]|xcb[pn]"),
]

# blocks outside the cells, matched on the instance path
BLOCKS = [
    ("damping resistors", r"xcore\.xfilt\.xbq\d\.xrd"),
    ("banks", r"xcore\.xfilt\.xbq\d\.x(c\d|p)"),
    ("buffer", r"xcore\.xbuf\."),
    ("bias_ref", r"xcore\.xbias\."),
    ("ref_divider", r"xcore\.xdiv\."),
    ("calibration", r"xcore\.x(rep|cmp)\."),
    ("mixer source", r"r(inp|inn)$"),
    ("bench reference", r"rref$"),
]

CELL = re.compile(r"xcore\.xfilt\.(xbq\d)\.(xgm\d)\.([^.]+)")
FLICKER = re.compile(r"(\.|_)1overf$")


class BreakdownError(ValueError):
    pass


def read_raw(path):
    """Vectors of an ASCII ngspice raw file, by name."""
    with open(path) as handle:
        lines = handle.read().splitlines()
    try:
        count = int(next(line.split(":")[1] for line in lines if line.startswith("No. Variables:")))
        points = int(next(line.split(":")[1] for line in lines if line.startswith("No. Points:")))
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise BreakdownError(f"{path}: not an ASCII raw file") from None
    names = []
    for line in lines[start:start + count]:
        words = line.split()
        if len(words) < 2:
            raise BreakdownError(f"{path}: garbled variable line: {line!r}")
        names.append(words[1])
    numbers = []
    for line in lines[values_at:]:
        words = line.split()
        if not words:
            continue
        try:
            numbers.append(float(words[-1]))
        except ValueError:
            raise BreakdownError(f"{path}: not a number: {line!r}") from None
    if len(numbers) != count * points:
        raise BreakdownError(f"{path}: {len(numbers)} values, expected {count} x {points}")
    table = np.array(numbers).reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise BreakdownError(f"{path}: holds nan or inf")
    return {name: table[:, index] for index, name in enumerate(names)}


def interval_integrals(frequency, density):
    """Integral of a noise density over each interval of the sweep, as ngspice takes it:
    a power law between neighbouring points."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or len(frequency) < 2:
        raise BreakdownError("frequency and density must be equal 1-D arrays of two points or more")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise BreakdownError("frequencies must be positive and rising")
    # The power law through both points is written out at its ends, which is ngspice's
    # a*f^(k+1) form without the overflow of a alone for a steep, negligible generator.
    floored = np.maximum(density, SMALLEST_DENSITY)
    log_f = np.log(frequency)
    log_n = np.log(floored)
    pieces = np.empty(len(frequency) - 1)
    for k in range(1, len(frequency)):
        exponent = (log_n[k] - log_n[k - 1]) / (log_f[k] - log_f[k - 1])
        if abs(exponent) < SMALL_EXPONENT:
            pieces[k - 1] = density[k] * (frequency[k] - frequency[k - 1])
        elif abs(exponent + 1.0) < SMALL_EXPONENT:
            pieces[k - 1] = floored[k] * frequency[k] * (log_f[k] - log_f[k - 1])
        else:
            pieces[k - 1] = (floored[k] * frequency[k] - floored[k - 1] * frequency[k - 1]) / (exponent + 1.0)
    return pieces


def input_referred(frequency, density, inverse_gain_sq):
    """Input-referred integral of an output noise density.

    ngspice fits the power law to the output density and refers each interval to the
    input with the gain at its upper end, so inoise_total is reproduced exactly only
    this way, not by integrating the input-referred density.
    """
    inverse_gain_sq = np.asarray(inverse_gain_sq, dtype=float)
    if inverse_gain_sq.shape != np.shape(frequency):
        raise BreakdownError("the gain must have one value at each frequency")
    return float(np.sum(interval_integrals(frequency, density) * inverse_gain_sq[1:]))


def generators(vectors):
    """Names of the single noise generators: every onoise vector that is not a sum of others."""
    names = [name for name in vectors if name.startswith("onoise") and name != "onoise_spectrum"]
    prefixes = set()
    for name in names:
        for cut in re.finditer(r"[._]", name):
            prefixes.add(name[:cut.start()])
    return [name for name in names if name not in prefixes]


def role_of(device):
    """Role of a gm_cell device from its instance name, or None."""
    base = re.sub(r"_\d+$", "", device)
    for role, pattern in ROLES:
        if re.fullmatch(pattern, base):
            return role
    return None


def place(name):
    """Cell position and role of one generator, or its block outside the cells."""
    path = re.sub(r"^onoise[._](m\.|r\.)?", "", name)
    cell = CELL.match(path)
    if cell:
        return f"{cell.group(1)[1:]}.{cell.group(2)[1:]}", role_of(cell.group(3))
    for block, pattern in BLOCKS:
        if re.search(pattern, FLICKER.sub("", re.sub(r"_thermal$", "", path))):
            return block, block
    return "other", None


def breakdown(vectors):
    """Input-referred integrated noise of every generator, grouped by position and by role."""
    for needed in ("frequency", "inoise_spectrum", "onoise_spectrum"):
        if needed not in vectors:
            raise BreakdownError(f"the noise record has no {needed}")
    frequency = vectors["frequency"]
    onoise = vectors["onoise_spectrum"]
    if np.any(onoise <= 0) or np.any(vectors["inoise_spectrum"] <= 0):
        raise BreakdownError("the noise spectra are not positive")
    inverse_gain_sq = vectors["inoise_spectrum"] / onoise
    names = generators(vectors)
    if not names:
        raise BreakdownError("the noise record holds no generator")

    positions = defaultdict(float)
    roles = defaultdict(float)
    unassigned = set()
    flicker = 0.0
    total = 0.0
    for name in names:
        power = input_referred(frequency, vectors[name], inverse_gain_sq)
        position, role = place(name)
        positions[position] += power
        total += power
        if FLICKER.search(name):
            flicker += power
        if role is None:
            unassigned.add(re.sub(r"\.msky130.*|\.r(body|head|tail).*", "", name))
            role = "unassigned"
        roles[role] += power
    return {"total": total, "positions": dict(positions), "roles": dict(roles),
            "flicker": flicker, "unassigned": sorted(unassigned)}


def table(title, shares, total):
    rows = sorted(shares.items(), key=lambda item: -item[1])
    lines = [title]
    lines += [f"  {name:<24} {100 * power / total:6.2f} %  {math.sqrt(power) * 1e6:8.2f} uV" for name, power in rows]
    return lines


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    print(f"noise_breakdown: reading {folder}", file=sys.stderr)

    # Check the operating point first
    nodes = measure.read_values(folder / "nodes.txt", ("vcm_end",) + node_check.NODES)
    error, worst = node_check.node_error_mv(nodes)
    print(f"noise_node_cm_err_mv = {error:.4f}")
    if error > NODE_LIMIT_MV:
        raise BreakdownError(f"node {worst} sits {error:.1f} mV from vcm: the operating point is not the running one")

    # Sum the generators and hold the sum to ngspice's total
    reported = measure.read_values(folder / "total.txt", ("noise_uv",))["noise_uv"]
    result = breakdown(read_raw(folder / "noise1.raw"))
    summed = math.sqrt(result["total"]) * 1e6
    print(f"noise_breakdown: generators sum to {summed:.2f} uV against {reported:.2f} uV", file=sys.stderr)
    if abs(summed / reported - 1) > TOTAL_TOLERANCE:
        raise BreakdownError(f"the generators sum to {summed:.2f} uV, not to the deck's {reported:.2f} uV")

    total = result["total"]
    lines = table("by cell position", result["positions"], total)
    lines += table("by device role", result["roles"], total)
    lines.append(f"flicker {100 * result['flicker'] / total:.2f} %")
    if result["unassigned"]:
        lines.append(f"{len(result['unassigned'])} devices have no role (extracted cells carry no device names; "
                     "run the bench with --schematic for roles)")
    for line in lines:
        print(f"noise_breakdown: {line}", file=sys.stderr)
    print(f"noise_flicker_pct = {100 * result['flicker'] / total:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (BreakdownError, measure.MeasureError, OSError) as error:
        sys.exit(f"noise_breakdown: {error}")
