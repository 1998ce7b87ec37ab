"""HD3, IM3 and noise of the model against the transistor benches at typical."""

import argparse
import json
import re
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

from . import design as designs
from . import distortion, noise, parameters
from .network import ModelError

CODE = 12
TONE_HZ = 1e6
TWO_TONES_HZ = (4.5e6, 5.5e6)
HD3_VPP = tuple(np.round(np.arange(0.1, 0.801, 0.05), 3))
BENCH_VPP = 0.5
BENCH_TONE_VPP = 0.25
NOISE_BAND_HZ = (100e3, 10e6)

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)", re.M)


class LinearityError(RuntimeError):
    pass


def transistor_figure(folder, bench, name):
    """A figure that a bench printed at tt, from its run log and, for a post script, its output."""
    run = Path(folder) / "spec" / bench / "tt"
    found = {}
    for log in sorted(run.glob("*.log")):
        found.update({key.lower(): float(value) for key, value in FIGURE.findall(log.read_text())})
    if name not in found:
        raise LinearityError(f"{run} has no {name}: run make linearity")
    return found[name]


def sweep(design):
    """HD3 at each amplitude of one tone, and IM3 at each amplitude of each of two tones, in dBc."""
    filter_model = design.filter
    hd3 = [distortion.dbc(distortion.hd3(filter_model, CODE, vpp / 2, TONE_HZ)) for vpp in HD3_VPP]
    tone_vpp = [vpp / 2 for vpp in HD3_VPP]
    im3 = [distortion.dbc(distortion.im3(filter_model, CODE, vpp / 2, *TWO_TONES_HZ)) for vpp in tone_vpp]
    return hd3, tone_vpp, im3


def odd_terms_only(filter_model):
    """The same filter with the common-mode path taken out of every cell."""
    return replace(filter_model, cells={name: replace(cell, common_mode=None)
                                        for name, cell in filter_model.cells.items()})


def main():
    parser = argparse.ArgumentParser(description="model linearity against the transistor benches")
    parser.add_argument("folder", type=Path, help="the linearity run folder that make linearity fills")
    options = parser.parse_args()
    folder = options.folder

    path = folder / "model" / "spec" / "model" / "tt" / "params.json"
    print(f"linearity: reading {path}", file=sys.stderr)
    design = designs.load(path)
    if not design.filter.has_common_mode:
        raise LinearityError(f"{path} carries no common-mode half-circuit: rerun the model bench")
    hd3, tone_vpp, im3 = sweep(design)
    model_hd3 = distortion.dbc(distortion.hd3(design.filter, CODE, BENCH_VPP / 2, TONE_HZ))
    model_im3 = distortion.dbc(distortion.im3(design.filter, CODE, BENCH_TONE_VPP / 2, *TWO_TONES_HZ))

    # Repeat both with the odd terms alone, to show what the common-mode path adds
    odd = odd_terms_only(design.filter)
    odd_hd3 = distortion.dbc(distortion.hd3(odd, CODE, BENCH_VPP / 2, TONE_HZ))
    odd_im3 = distortion.dbc(distortion.im3(odd, CODE, BENCH_TONE_VPP / 2, *TWO_TONES_HZ))
    levels = distortion.node_common_mode(design.filter, CODE, BENCH_VPP / 2, TONE_HZ)
    model_noise = noise.integrated(design.filter, CODE, *NOISE_BAND_HZ, design.corner["temp_c"])

    transistor = folder / "transistor"
    record = {
        "code": CODE,
        "tone_hz": TONE_HZ,
        "two_tones_hz": list(TWO_TONES_HZ),
        "hd3_vpp": list(HD3_VPP),
        "hd3_dbc": hd3,
        "im3_tone_vpp": tone_vpp,
        "im3_dbc": im3,
        "g3_a_per_v3": design.filter.cells["bq1_1"].g3,
        "gm_s": design.filter.cells["bq1_1"].gm,
        "gm_slope_input_s_per_v": design.filter.cells["bq1_1"].common_mode.gm_slope_input,
        "gm_slope_output_s_per_v": design.filter.cells["bq1_1"].common_mode.gm_slope_output,
        "node_common_mode_2f_mv": {name: abs(value) * 1e3 for name, value in levels.items() if name != "in"},
        "odd_terms_only": {"hd3_dbc": odd_hd3, "im3_dbc": odd_im3},
        "model": {"hd3_dbc": model_hd3, "im3_dbc": model_im3, "noise_uv": model_noise * 1e6},
        "transistor": {"hd3_dbc": transistor_figure(transistor, "hd3", "hd3_dbc"),
                       "im3_dbc": transistor_figure(transistor, "im3", "im3_dbc"),
                       "noise_uv": transistor_figure(transistor, "noise", "noise_uv")},
    }
    for vpp, value in zip(HD3_VPP, hd3):
        print(f"hd3 at {vpp:.2f} Vpp: {value:.2f} dBc")
    for vpp, value in zip(tone_vpp, im3):
        print(f"im3 at {vpp:.3f} Vpp a tone: {value:.2f} dBc")
    for name, value in record["node_common_mode_2f_mv"].items():
        print(f"common mode of {name} at 2 MHz for {BENCH_VPP:g} Vpp: {value:.2f} mV")
    print(f"odd terms alone: hd3 {odd_hd3:.2f} dBc, im3 {odd_im3:.2f} dBc")
    for name, unit in (("hd3_dbc", "dBc"), ("im3_dbc", "dBc"), ("noise_uv", "uV")):
        print(f"{name}: model {record['model'][name]:.2f} {unit}, transistors {record['transistor'][name]:.2f} {unit}")
    (folder / "linearity.json").write_text(json.dumps(record, indent=1) + "\n")
    print(f"linearity: wrote {folder / 'linearity.json'}", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (LinearityError, parameters.ParameterError, ModelError, OSError) as error:
        sys.exit(f"linearity: {error}")
