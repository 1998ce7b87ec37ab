#!/usr/bin/env python3
"""Yield and linearity tables for the model note."""

import argparse
import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "crossings"))
from tables import simple_table  # noqa: E402

MARKS = {
    "yield": (".. yield tables written by doc/model_tables.py", ".. end of the yield tables"),
    "linearity": (".. linearity tables written by doc/model_tables.py", ".. end of the linearity tables"),
}
TERM_NAMES = {
    "filter_cells": "Filter cells (Gm and node capacitance)",
    "replica_cell": "Replica cell (Gm, banks and offset after chopping)",
    "divider": "Divider ratio",
    "comparator": "Comparator offset",
    "quantisation": "Quantisation (nearest code)",
}


class TableError(RuntimeError):
    pass


def read(path):
    try:
        return json.loads(Path(path).read_text())
    except OSError as error:
        raise TableError(f"{path}: {error.strerror or error}") from None
    except json.JSONDecodeError as error:
        raise TableError(f"{path}: not JSON ({error})") from None


def yield_tables(record):
    spreads = record["spreads"]
    counts = spreads["samples"]
    body = [
        ["Cell Gm in place (eight filter cells and the replica cell)", f"{spreads['cell_gm_pct']:.3f} %",
         f"cell_gm, {counts['cell_gm']} samples"],
        ["Replica bank (two C1a banks)", f"{spreads['replica_bank_pct']:.3f} %", f"model, {counts['model']} samples"],
    ]
    body += [[f"Node {name} at code 12", f"{value:.3f} %", f"model, {counts['model']} samples"]
             for name, value in spreads["node_pct"].items()]
    body += [
        ["Divider ratio", f"{spreads['divider_ratio_pct']:.4f} %", f"model, {counts['model']} samples"],
        ["Comparator offset", f"{spreads['comparator_offset_mv']:.3f} mV (mean {spreads['comparator_mean_mv']:+.3f})",
         f"comparator, {counts['comparator']} samples"],
        ["Replica offset after chopping", f"{spreads['replica_offset_mv']:.3f} mV",
         f"model, {counts['model']} samples"],
    ]
    parts = ["Mismatch spreads", "^^^^^^^^^^^^^^^^", "",
             simple_table(["Term", "Sigma", "Source at tt"], body), ""]

    corners = record["corners"]
    names = [corner["corner"] for corner in corners]
    rows = [
        ("Nominal code", lambda c: str(c["nominal_code"])),
        ("Nominal -3 dB (MHz)", lambda c: f"{c['nominal_f3db_hz'] / 1e6:.3f}"),
        ("Mean (MHz)", lambda c: f"{c['mean_hz'] / 1e6:.3f}"),
        ("Sigma (%)", lambda c: f"{c['total_sigma_pct']:.2f}"),
        ("Lowest (MHz)", lambda c: f"{c['low_hz'] / 1e6:.3f}"),
        ("Highest (MHz)", lambda c: f"{c['high_hz'] / 1e6:.3f}"),
        ("Within 9.5 to 10.5 MHz (%)", lambda c: f"{c['inside_pct']:.1f}"),
        ("Dies on code 0", lambda c: str(c["code_0"])),
        ("Dies on code 31", lambda c: str(c["code_31"])),
    ]
    body = [[label] + [make(corner) for corner in corners] for label, make in rows]
    dies = {corner["dies"] for corner in corners}
    seeds = {corner["seed"] for corner in corners}
    parts += ["Trimmed -3 dB frequency", "^^^^^^^^^^^^^^^^^^^^^^^", "",
              f"{', '.join(str(count) for count in sorted(dies))} dies a corner, seed "
              f"{', '.join(str(seed) for seed in sorted(seeds))}.", "",
              simple_table(["Figure"] + names, body), ""]

    body = [["Systematic (nominal die, unquantised)"] + [f"{c['systematic_pct']:+.2f}" for c in corners]]
    for term, label in TERM_NAMES.items():
        body.append([label] + [f"{c['terms_mean_pct'][term]:+.2f} / {c['terms_sigma_pct'][term]:.2f}"
                               for c in corners])
    body.append(["Total, from 10 MHz"] + [f"{(c['mean_hz'] / 10e6 - 1) * 100:+.2f} / {c['total_sigma_pct']:.2f}"
                                          for c in corners])
    parts += ["Residual error", "^^^^^^^^^^^^^^", "",
              "Each entry is the mean and the sigma of the term in percent of the -3 dB frequency.", "",
              simple_table(["Term"] + names, body), ""]
    return "\n".join(parts)


def linearity_tables(record):
    body = [[f"{vpp:.2f}", f"{value:.2f}"] for vpp, value in zip(record["hd3_vpp"], record["hd3_dbc"])]
    tone = record["tone_hz"] / 1e6
    parts = [f"HD3 of the model at {tone:g} MHz, code {record['code']}", "", simple_table(["Vpp", "HD3 (dBc)"], body),
             ""]
    low, high = (hz / 1e6 for hz in record["two_tones_hz"])
    body = [[f"{vpp:.3f}", f"{value:.2f}"] for vpp, value in zip(record["im3_tone_vpp"], record["im3_dbc"])]
    parts += [f"IM3 of the model at {low:g} and {high:g} MHz, code {record['code']}", "",
              simple_table(["Vpp a tone", "IM3 (dBc)"], body), ""]
    body = []
    for name, label, unit in (("hd3_dbc", "HD3, 0.5 Vpp", "dBc"), ("im3_dbc", "IM3, 0.25 Vpp a tone", "dBc"),
                              ("noise_uv", "Noise, 100 kHz to 10 MHz", "uV")):
        model, transistor = record["model"][name], record["transistor"][name]
        body.append([label, f"{model:.2f} {unit}", f"{transistor:.2f} {unit}", f"{model - transistor:+.2f}"])
    parts += ["Against the transistor benches at tt", "",
              simple_table(["Figure", "Model", "Transistors", "Model less transistors"], body), ""]
    return "\n".join(parts)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("part", choices=sorted(MARKS))
    parser.add_argument("record", type=Path)
    parser.add_argument("note", type=Path)
    options = parser.parse_args()

    print(f"model_tables: reading {options.record}", file=sys.stderr)
    record = read(options.record)
    try:
        text = yield_tables(record) if options.part == "yield" else linearity_tables(record)
    except (KeyError, TypeError) as error:
        raise TableError(f"{options.record} lacks {error}") from None

    begin, end = MARKS[options.part]
    note = options.note.read_text()
    if note.count(begin) != 1 or note.count(end) != 1 or note.index(begin) > note.index(end):
        raise TableError(f"{options.note} needs one '{begin}' line followed by one '{end}' line")
    head, rest = note.split(begin, 1)
    _, tail = rest.split(end, 1)
    options.note.write_text(head + begin + "\n\n" + text + "\n" + end + tail)
    print(f"model_tables: wrote the {options.part} tables of {options.note}", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (TableError, OSError) as error:
        sys.exit(f"model_tables: {error}")
