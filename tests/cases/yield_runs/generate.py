#!/usr/bin/env python3
"""Mismatch runs of known spread for the yield tests."""

import copy
import math
import json
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
GENERATOR = "tests/cases/yield_runs/generate.py"
SAMPLES = (-1, 0, 1)
CELLS = [f"gm_bq{biquad}_{cell}_us" for biquad in (1, 2) for cell in (1, 2, 3, 4)] + ["gm_replica_us"]

# Each spread below is the sample sigma of three samples at -1, 0 and +1 steps.
GM_STEP_US = 2.5
OFFSET_MEAN_MV = 0.5
OFFSET_STEP_MV = 2.0
REPLICA_BANK_STEP = 0.01
NODE_STEPS = {"c1a": 0.001, "c2a": 0.002, "c1b": 0.003, "c2b": 0.004}
DIVIDER_STEP = 0.003
REPLICA_OFFSET_MEAN_V = 1.5e-4
REPLICA_OFFSET_STEP_V = 1e-4


REPLICA = {"gm_s": 255e-6, "go_s": 1.6e-7, "extra_f": 0.63e-12, "loss_s": 0.4e-9, "window_s": 50e-9, "vin_v": 0.18}
REPLICA_CODES = (0, 8, 16, 24, 31)


def bank(fixed, unit):
    return [fixed + unit * code for code in range(32)]


def swing(bank_f, code):
    """Replica swing of two banks: Gm (T - loss) vin / C with the droop through go."""
    capacitance = 2 * bank_f[code] + REPLICA["extra_f"]
    leak = REPLICA["go_s"] * REPLICA["window_s"] / capacitance
    droop = -math.expm1(-leak) / leak
    return REPLICA["gm_s"] * (REPLICA["window_s"] - REPLICA["loss_s"]) * REPLICA["vin_v"] / capacitance * droop


BASE = {
    "corner": {"name": "tt", "vdd_v": 1.8, "temp_c": 27.0},
    "source_ohm": 200.0,
    "reference_hz": 10e6,
    "cell": {"gm_s": 255e-6, "go_s": 1.6e-7, "excess_phase_deg": 0.07, "follower_hz": 89e6, "follower_q": 0.6,
             "cin_f": 7e-15, "gin_s": -4e-8, "cout_f": 46e-15, "g3_a_per_v3": -7e-6, "g5_a_per_v5": -6e-5,
             "noise": {"frequency_hz": [1e5, 1e6, 1e7], "density_v_per_rthz": [4e-8, 3.6e-8, 3.6e-8]}},
    "nodes": {
        "c1a": {"bank_f": bank(1.307e-12, 40.3e-15), "bank_loss_s": [1e-7] * 32, "extra_f": 0.2e-12, "extra_s": 0.0},
        "c2a": {"bank_f": bank(4.679e-12, 144.2e-15), "bank_loss_s": [1e-7] * 32, "extra_f": 0.3e-12, "extra_s": 0.0},
        "c1b": {"bank_f": bank(1.730e-12, 53.3e-15), "bank_loss_s": [1e-7] * 32, "extra_f": 0.2e-12, "extra_s": 0.0},
        "c2b": {"bank_f": bank(1.497e-12, 46.1e-15), "bank_loss_s": [1e-7] * 32, "extra_f": 0.3e-12, "extra_s": 0.0},
    },
    "buffer": {"gain": 0.876, "pole_hz": 91e6},
    "replica": {"window_s": 50e-9, "codes": list(REPLICA_CODES),
                "swing_v": [swing(bank(1.307e-12, 40.3e-15), code) for code in REPLICA_CODES],
                "offset_swing_v": 0.0, "bank_f": bank(1.307e-12, 40.3e-15)},
    "divider": {"vinp_v": 1.19, "vinn_v": 1.01, "vthp_v": 1.17, "vthn_v": 0.63, "vcm_v": 1.1, "vcmr_v": 0.9},
}


def scaled(values, factor):
    return [value * factor for value in values]


def model_sample(step):
    data = copy.deepcopy(BASE)
    data["written_by"] = GENERATOR
    for name, size in NODE_STEPS.items():
        node = data["nodes"][name]
        node["bank_f"] = scaled(node["bank_f"], 1 + step * size)
        node["extra_f"] *= 1 + step * size
    data["replica"]["bank_f"] = scaled(data["replica"]["bank_f"], 1 + step * REPLICA_BANK_STEP)
    divider = data["divider"]
    divider["vthp_v"] = divider["vthn_v"] + 3 * (divider["vinp_v"] - divider["vinn_v"]) * (1 + step * DIVIDER_STEP)
    data["replica"]["offset_swing_v"] = REPLICA_OFFSET_MEAN_V + step * REPLICA_OFFSET_STEP_V
    return json.dumps(data, indent=1) + "\n"


def files():
    """Every file of the runs, by path under this folder."""
    result = {}
    for sample, step in enumerate(SAMPLES, start=1):
        lines = [f"# written by {GENERATOR}"]
        lines += [f"{name} = {246 + index + step * GM_STEP_US:g}" for index, name in enumerate(CELLS)]
        result[f"cell_gm/spec/cell_gm/tt_sample_{sample}/command.log"] = "\n".join(lines) + "\n"
        result[f"comparator/spec/comparator/tt_sample_{sample}/post.log"] = \
            f"# written by {GENERATOR}\noffset_mv = {OFFSET_MEAN_MV + step * OFFSET_STEP_MV:g}\n"
        result[f"model_samples/spec/model/tt_sample_{sample}/params.json"] = model_sample(step)
    return result


def main():
    for name, text in files().items():
        path = HERE / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        print(f"generate: wrote {path.relative_to(HERE)}", file=sys.stderr)


if __name__ == "__main__":
    main()
