#!/usr/bin/env python3
"""Merge the fingers of an extracted cell for simulation.

Magic extracts every gate stripe as its own device. Fingers that share drain, gate,
source, body, model and length are written back as one device with the summed width
and junction sizes and nf set to their count, so the model is binned on the finger
width as before. Dummies with every terminal on one net carry no current and are
dropped. Every capacitor and every other line is kept as extracted.
"""

import re
import sys
from collections import OrderedDict
from pathlib import Path

DEVICE = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet\S*)\s+(.*)$")
SUMMED = ("w", "ad", "as", "pd", "ps")


def parameters(text):
    values = OrderedDict()
    for item in text.split():
        key, _, value = item.partition("=")
        if not value:
            raise ValueError(f"unreadable parameter {item!r}")
        values[key] = float(value)
    return values


def merge(lines):
    groups = OrderedDict()
    kept = []
    dropped = 0
    for line in lines:
        match = DEVICE.match(line)
        if not match:
            kept.append(line)
            continue
        name, drain, gate, source, body, model, rest = match.groups()
        values = parameters(rest)
        if "w" not in values or "l" not in values:
            raise ValueError(f"device without w or l: {line}")
        fingers = int(values.pop("nf", 1))
        if drain == gate == source == body:
            dropped += 1
            continue
        if source < drain:
            drain, source = source, drain
            values["ad"], values["as"] = values.get("as", 0.0), values.get("ad", 0.0)
            values["pd"], values["ps"] = values.get("ps", 0.0), values.get("pd", 0.0)
        key = (drain, gate, source, body, model, round(values["l"], 4), round(values["w"], 4))
        if key in groups:
            group = groups[key]
            for field in SUMMED:
                group["values"][field] = group["values"].get(field, 0.0) + values.get(field, 0.0)
            group["fingers"] += fingers
        else:
            groups[key] = {"name": name, "values": values, "fingers": fingers}
            kept.append(key)
    out = []
    for item in kept:
        if isinstance(item, tuple):
            group = groups[item]
            drain, gate, source, body, model = item[:5]
            values = group["values"]
            fields = " ".join(f"{key}={values[key]:.6g}" for key in values)
            out.append(f"{group['name']} {drain} {gate} {source} {body} {model} {fields} nf={group['fingers']}")
        else:
            out.append(item)
    return out, len(groups), dropped


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: merge_fingers.py EXTRACTED.spice MERGED.spice")
    source = Path(argv[1])
    lines = source.read_text().splitlines()
    if not lines or not any(DEVICE.match(line) for line in lines):
        sys.exit(f"merge_fingers: no devices in {source}")
    merged, devices, dropped = merge(lines)
    text = [f"* written by layout/merge_fingers.py from {source.name}"] + merged
    Path(argv[2]).write_text("\n".join(text) + "\n")
    print(f"merge_fingers: {devices} devices, {dropped} dummies dropped, from {source}")


if __name__ == "__main__":
    main(sys.argv)
