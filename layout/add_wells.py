#!/usr/bin/env python3
"""Add the drawn well junctions of gm_cell to its merged netlist as capacitors.

Magic gives the isolated p-wells of the followers only a flat area capacitance to the
deep n-well. The layout script writes each well's area and perimeter as the kit's
p-well to deep n-well diode (build/layout/gm_cell_wells.spice), which the gm_cell
testbench joins to the cell's inner nets. The filter's testbenches run transients, where
the combined library's diode stops ngspice, so this script writes the same junctions
into a copy of the merged netlist as capacitors at a fixed reverse bias, from the kit's
own junction parameters, scaled with the corner's junction capacitance and temperature.
"""

import argparse
import re
import sys
from pathlib import Path

# sky130_fd_pr__model__parasitic__diode_pw2dn at tt (combined library, sw_pw_dnw_cj = 3.824e-4 F/m2)
CJ_TT = 3.824e-4  # F/m2
AREA_CAP = 0.3824  # fF/um2
GRADING = 0.33982
BUILT_IN = 0.58758  # V
EDGE_CAP = 0.3743  # fF/um
EDGE_GRADING = 0.23357
EDGE_BUILT_IN = 0.5348  # V
AREA_TEMPCO = 0.0016157  # cta, 1/K
EDGE_TEMPCO = 0.0008  # ctp, 1/K

JUNCTION = re.compile(
    r"^xwell_(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__model__parasitic__diode_pw2dn\s+"
    r"area=([0-9.]+)\s+perim=([0-9.]+)$"
)


def capacitance(area, perimeter, reverse):
    """Junction capacitance in fF of a well of area um2 and perimeter um at reverse volts."""
    if area <= 0 or perimeter <= 0 or reverse < 0:
        raise ValueError(f"no junction of {area} um2, {perimeter} um at {reverse} V")
    bottom, edge = parts(area, perimeter, reverse)
    return bottom + edge


def parts(area, perimeter, reverse):
    """Bottom and edge junction capacitance in fF, as capacitance() adds them."""
    bottom = area * AREA_CAP / (1 + reverse / BUILT_IN) ** GRADING
    edge = perimeter * EDGE_CAP / (1 + reverse / EDGE_BUILT_IN) ** EDGE_GRADING
    return bottom, edge


def tempco(area, perimeter, reverse):
    """First-order temperature coefficient of the junction, the kit's cta and ctp weighted by part."""
    bottom, edge = parts(area, perimeter, reverse)
    return (bottom * AREA_TEMPCO + edge * EDGE_TEMPCO) / (bottom + edge)


def junctions(path):
    found = []
    for line in path.read_text().splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        match = JUNCTION.match(line)
        if not match:
            raise ValueError(f"{path}: unreadable junction line {line!r}")
        name, well, deep, area, perimeter = match.groups()
        found.append((name, well, deep, float(area), float(perimeter)))
    if not found:
        raise ValueError(f"{path}: no junctions")
    return found


def insert(lines, found, reverse):
    ends = [n for n, line in enumerate(lines) if line.strip().lower().startswith(".ends gm_cell")]
    if len(ends) != 1:
        raise ValueError(f"{len(ends)} '.ends gm_cell' lines in the netlist")
    if any(line.strip().lower().startswith("cwell_") for line in lines):
        raise ValueError("the netlist already has well junctions")
    # Scale each junction with the corner's sw_pw_dnw_cj and with temperature, as the kit's diode does.
    # Its reverse bias stays at the tt value.
    added = [f"* well junctions, as drawn, at {reverse} V reverse, following the corner's junction capacitance"]
    for name, well, deep, area, perimeter in found:
        farads = capacitance(area, perimeter, reverse) * 1e-15
        added.append(
            f"Cwell_{name} {well} {deep} {farads:.4e} scale={{sw_pw_dnw_cj/{CJ_TT}}} "
            f"tc1={tempco(area, perimeter, reverse):.4e}"
        )
    at = ends[0]
    return lines[:at] + added + lines[at:]


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("wells")
    parser.add_argument("netlist")
    parser.add_argument("target")
    parser.add_argument("--reverse", type=float, default=1.3, help="reverse bias in V")
    args = parser.parse_args(argv[1:])
    wells, netlist, target = Path(args.wells), Path(args.netlist), Path(args.target)
    try:
        found = junctions(wells)
        text = insert(netlist.read_text().splitlines(), found, args.reverse)
    except (OSError, ValueError) as error:
        sys.exit(f"add_wells: {error}")
    header = f"* written by layout/add_wells.py from {netlist.name} and {wells.name}"
    target.write_text("\n".join([header] + text) + "\n")
    for name, _, _, area, perimeter in found:
        print(f"add_wells: {name} {capacitance(area, perimeter, args.reverse):.2f} fF")
    print(f"add_wells: {len(found)} junctions into {target}")


if __name__ == "__main__":
    main(sys.argv)
