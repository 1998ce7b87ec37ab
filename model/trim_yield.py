"""Trimmed -3 dB frequency of many mismatched dies, with the residual error split into its terms."""

import argparse
import json
import math
import re
import sys
import time
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from . import design as designs
from . import parameters
from . import replica as replicas
from .network import CELL_NAMES, ModelError

TARGET_HZ = 10e6
LIMITS_HZ = (9.5e6, 10.5e6)
DIES = 1000
SEED = 1
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
SPREAD_CODE = 12
TERMS = ("filter_cells", "replica_cell", "divider", "comparator", "quantisation")

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", re.M)
SAMPLE = re.compile(r"_sample_(\d+)$")


class YieldError(RuntimeError):
    pass


@dataclass(frozen=True)
class Spreads:
    """Sigma of each mismatch term, relative unless it is in volts."""
    cell_gm: float
    node: dict
    replica_bank: float
    divider_ratio: float
    comparator_offset_v: float
    comparator_mean_v: float
    replica_offset_v: float
    counts: dict


# mismatch runs
def sample_folders(folder, bench):
    """The sample folders of one bench in a signoff sim output folder, in sample order."""
    root = Path(folder) / "spec" / bench
    found = [path for path in root.glob("*_sample_*") if SAMPLE.search(path.name)]
    if not found:
        raise YieldError(f"{root} holds no mismatch samples: run make yield")
    return sorted(found, key=lambda path: int(SAMPLE.search(path.name).group(1)))


def figures(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise YieldError(f"{path}: {error.strerror or error}") from None
    return {name.lower(): float(value) for name, value in FIGURE.findall(text)}


def relative_sigma(groups):
    """Pooled sigma of values about their own group's mean, over the grand mean."""
    deviations, means, count = [], [], 0
    for values in groups:
        values = np.asarray(values, dtype=float)
        if len(values) < 2:
            raise YieldError("a spread needs two samples or more")
        deviations.append(values - values.mean())
        means.append(values.mean())
        count += len(values) - 1
    pooled = math.sqrt(sum(float(np.sum(part ** 2)) for part in deviations) / count)
    return pooled / abs(float(np.mean(means)))


def spreads_from_runs(cell_gm_run, comparator_run, model_run):
    """Mismatch spreads from the sample folders of the cell_gm, comparator and model benches."""
    # in-place Gm of the eight filter cells and the replica cell
    names = [f"gm_bq{biquad}_{cell}_us" for biquad in (1, 2) for cell in (1, 2, 3, 4)] + ["gm_replica_us"]
    gm = {name: [] for name in names}
    folders = sample_folders(cell_gm_run, "cell_gm")
    for folder in folders:
        values = figures(folder / "command.log")
        missing = [name for name in names if name not in values]
        if missing:
            raise YieldError(f"{folder / 'command.log'} has no {missing[0]}")
        for name in names:
            gm[name].append(values[name])
    cell_gm = relative_sigma(gm.values())

    # comparator offset
    offsets = []
    comparators = sample_folders(comparator_run, "comparator")
    # The comparator bench's post step reads the threshold and prints the offset.
    for folder in comparators:
        values = figures(folder / "post.log")
        if "offset_mv" not in values:
            raise YieldError(f"{folder / 'post.log'} has no offset_mv")
        offsets.append(values["offset_mv"] * 1e-3)
    if len(offsets) < 2:
        raise YieldError("the comparator offset needs two samples or more")

    # banks, divider and replica offset from the model bench's parameters
    samples = [parameters.load(folder / "params.json") for folder in sample_folders(model_run, "model")]
    if len(samples) < 2:
        raise YieldError("the model bench needs two samples or more")
    node = {name: relative_sigma([[sample["nodes"][name]["bank_f"][SPREAD_CODE] + sample["nodes"][name]["extra_f"]
                                   for sample in samples]]) for name in parameters.NODES}
    # The replica holds two banks, each drawn on its own.
    bank = relative_sigma([[sample["replica"]["bank_f"][SPREAD_CODE] for sample in samples]])
    ratio = [(sample["divider"]["vthp_v"] - sample["divider"]["vthn_v"])
             / (sample["divider"]["vinp_v"] - sample["divider"]["vinn_v"]) for sample in samples]
    replica_offset = [sample["replica"]["offset_swing_v"] for sample in samples]
    return Spreads(cell_gm=cell_gm, node=node, replica_bank=bank / math.sqrt(2),
                   divider_ratio=relative_sigma([ratio]),
                   comparator_offset_v=float(np.std(offsets, ddof=1)), comparator_mean_v=float(np.mean(offsets)),
                   replica_offset_v=float(np.std(replica_offset, ddof=1)),
                   counts={"cell_gm": len(folders), "comparator": len(comparators), "model": len(samples)})


# dies
@dataclass(frozen=True)
class Draw:
    cell_gm: dict
    node: dict
    replica_gm: float
    replica_bank: float
    divider_ratio: float
    comparator_offset: float
    replica_offset: float


def draw(spreads, generator):
    return Draw(
        cell_gm={name: 1 + spreads.cell_gm * generator.standard_normal() for name in CELL_NAMES},
        node={name: 1 + sigma * generator.standard_normal() for name, sigma in sorted(spreads.node.items())},
        replica_gm=1 + spreads.cell_gm * generator.standard_normal(),
        replica_bank=1 + spreads.replica_bank * generator.standard_normal(),
        divider_ratio=1 + spreads.divider_ratio * generator.standard_normal(),
        comparator_offset=spreads.comparator_mean_v + spreads.comparator_offset_v * generator.standard_normal(),
        replica_offset=spreads.replica_offset_v * generator.standard_normal(),
    )


def trim_die(design, die):
    """Trimmed code and -3 dB frequency of one die, and the share of its error from each term (relative).

    Each mismatch term is taken alone against the nominal die's crossing, unquantised, and
    quantisation against the die's own crossing. The nominal crossing's error, the corner's
    systematic error, is in none of them, so every correction is counted once.
    """
    nominal = design.filter
    threshold = design.threshold
    centre = replicas.continuous_code(design.replica, threshold)
    reference = nominal.f3db(centre)

    filter_die = nominal.with_cells(die.cell_gm).with_node_scales(die.node)
    replica_die = replace(design.replica, gm=design.replica.gm * die.replica_gm, bank_scale=die.replica_bank,
                          offset_swing=design.replica.offset_swing + die.replica_offset)
    threshold_die = threshold * die.divider_ratio
    code = replicas.trim_code(replica_die, threshold_die, die.comparator_offset)
    f3db = filter_die.f3db(code)
    unquantised = filter_die.f3db(replicas.continuous_code(replica_die, threshold_die, die.comparator_offset))

    def alone(replica=design.replica, limit=threshold, offset=0.0, filter_model=nominal):
        return filter_model.f3db(replicas.continuous_code(replica, limit, offset)) / reference - 1

    terms = {
        "filter_cells": alone(filter_model=filter_die),
        "replica_cell": alone(replica=replica_die),
        "divider": alone(limit=threshold_die),
        "comparator": alone(offset=die.comparator_offset),
        "quantisation": f3db / unquantised - 1,
    }
    return code, f3db, terms


def corner_run(design, spreads, dies=DIES, seed=SEED):
    generator = np.random.default_rng(seed)
    centre = replicas.continuous_code(design.replica, design.threshold)
    systematic = design.filter.f3db(centre) / TARGET_HZ - 1
    nominal = design.trim()
    codes, f3db, terms = [], [], {name: [] for name in TERMS}
    for _ in range(dies):
        code, frequency, parts = trim_die(design, draw(spreads, generator))
        codes.append(code)
        f3db.append(frequency)
        for name in TERMS:
            terms[name].append(parts[name])
    f3db = np.array(f3db)
    inside = (f3db >= LIMITS_HZ[0]) & (f3db <= LIMITS_HZ[1])
    return {
        "corner": design.corner["name"],
        "nominal_code": nominal.code,
        "nominal_f3db_hz": nominal.f3db_hz,
        "systematic_pct": systematic * 100,
        "dies": dies,
        "seed": seed,
        "f3db_hz": f3db.tolist(),
        "codes": codes,
        "mean_hz": float(f3db.mean()),
        "sigma_hz": float(f3db.std(ddof=1)),
        "low_hz": float(f3db.min()),
        "high_hz": float(f3db.max()),
        "inside_pct": float(inside.mean() * 100),
        "code_0": int(sum(code == 0 for code in codes)),
        "code_31": int(sum(code == 31 for code in codes)),
        "terms_mean_pct": {name: float(np.mean(values) * 100) for name, values in terms.items()},
        "terms_sigma_pct": {name: float(np.std(values, ddof=1) * 100) for name, values in terms.items()},
        "terms_worst_pct": {name: float(np.max(np.abs(values)) * 100) for name, values in terms.items()},
        "total_sigma_pct": float(f3db.std(ddof=1) / TARGET_HZ * 100),
    }


def main():
    parser = argparse.ArgumentParser(description="trim yield of the model over mismatched dies")
    parser.add_argument("folder", type=Path, help="the yield run folder that make yield fills")
    parser.add_argument("--dies", type=int, default=DIES)
    parser.add_argument("--seed", type=int, default=SEED)
    options = parser.parse_args()
    folder = options.folder

    print("yield: reading the mismatch samples", file=sys.stderr)
    spreads = spreads_from_runs(folder / "cell_gm", folder / "comparator", folder / "model_samples")
    print(f"yield: cell Gm sigma {spreads.cell_gm * 100:.3f}%, comparator offset sigma "
          f"{spreads.comparator_offset_v * 1e3:.3f} mV, divider ratio sigma {spreads.divider_ratio * 100:.4f}%, "
          f"replica offset sigma {spreads.replica_offset_v * 1e3:.3f} mV, replica bank sigma "
          f"{spreads.replica_bank * 100:.3f}%", file=sys.stderr)

    results = []
    for corner in CORNERS:
        path = folder / "corners" / "spec" / "model" / corner / "params.json"
        print(f"yield: {corner}, {options.dies} dies", file=sys.stderr)
        started = time.process_time()
        result = corner_run(designs.load(path), spreads, options.dies, options.seed)
        result["seconds"] = time.process_time() - started
        results.append(result)
        print(f"{corner}: nominal code {result['nominal_code']} at {result['nominal_f3db_hz'] / 1e6:.3f} MHz, "
              f"trimmed {result['mean_hz'] / 1e6:.3f} MHz mean, {result['total_sigma_pct']:.2f}% sigma, "
              f"{result['low_hz'] / 1e6:.3f} to {result['high_hz'] / 1e6:.3f} MHz, "
              f"{result['inside_pct']:.1f}% within 9.5 to 10.5 MHz, "
              f"{result['code_0']} on code 0 and {result['code_31']} on code 31")
        for name in TERMS:
            print(f"  {name}: mean {result['terms_mean_pct'][name]:+.3f}%, sigma "
                  f"{result['terms_sigma_pct'][name]:.3f}%, worst {result['terms_worst_pct'][name]:.3f}%")
        print(f"  systematic: {result['systematic_pct']:+.3f}%")

    record = {"spreads": {"cell_gm_pct": spreads.cell_gm * 100,
                          "node_pct": {name: value * 100 for name, value in spreads.node.items()},
                          "replica_bank_pct": spreads.replica_bank * 100,
                          "divider_ratio_pct": spreads.divider_ratio * 100,
                          "comparator_offset_mv": spreads.comparator_offset_v * 1e3,
                          "comparator_mean_mv": spreads.comparator_mean_v * 1e3,
                          "replica_offset_mv": spreads.replica_offset_v * 1e3,
                          "samples": spreads.counts},
              "corners": results}
    (folder / "yield.json").write_text(json.dumps(record, indent=1) + "\n")
    print(f"yield: wrote {folder / 'yield.json'}", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (YieldError, parameters.ParameterError, ModelError) as error:
        sys.exit(f"yield: {error}")
