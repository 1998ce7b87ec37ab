"""Parameter file of the filter model."""

import json
import math
from pathlib import Path

CODES = 32
NODES = ("c1a", "c2a", "c1b", "c2b")
DAMPED_NODES = {"bq1": "c1a", "bq2": "c1b"}


class ParameterError(ValueError):
    """Raised when a parameter file is missing, unreadable or not physical."""


def _number(value, path):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParameterError(f"{path} is not a number: {value!r}")
    if not math.isfinite(value):
        raise ParameterError(f"{path} is not finite: {value!r}")
    return float(value)


def _positive(value, path):
    value = _number(value, path)
    if value <= 0:
        raise ParameterError(f"{path} must be positive, not {value:g}")
    return value


def _not_negative(value, path):
    value = _number(value, path)
    if value < 0:
        raise ParameterError(f"{path} must not be negative, not {value:g}")
    return value


def _numbers(value, path, length=None, check=_number):
    if not isinstance(value, list) or not value:
        raise ParameterError(f"{path} is not a list of numbers")
    if length is not None and len(value) != length:
        raise ParameterError(f"{path} holds {len(value)} values, expected {length}")
    return [check(item, f"{path}[{index}]") for index, item in enumerate(value)]


def _section(data, key, path):
    if not isinstance(data, dict):
        raise ParameterError(f"{path} is not a table")
    if key not in data:
        raise ParameterError(f"{path}.{key} is missing" if path else f"{key} is missing")
    return data[key]


def _rising(values, path):
    if any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise ParameterError(f"{path} must rise")
    return values


def _common_mode(data, path):
    """The cell's common-mode half-circuit and its free outputs' level."""
    checked = {}
    frequency = _rising(_numbers(_section(data, "frequency_hz", path), f"{path}.frequency_hz", check=_positive),
                        f"{path}.frequency_hz")
    checked["frequency_hz"] = frequency
    for key in ("output_admittance", "input_admittance", "transconductance"):
        for part in ("real", "imag"):
            name = f"{key}_{part}_s"
            checked[name] = _numbers(_section(data, name, path), f"{path}.{name}", len(frequency))
    if checked["output_admittance_real_s"][0] <= 0:
        raise ParameterError(f"{path}.output_admittance_real_s must be positive at the lowest frequency, "
                             f"as a working common-mode loop gives")
    for key in ("gm_slope_input_s_per_v", "gm_slope_output_s_per_v", "g3_slope_input_a_per_v4",
                "g5_slope_input_a_per_v6"):
        checked[key] = _number(_section(data, key, path), f"{path}.{key}")
    swing_input = _rising(_numbers(_section(data, "swing_input_v", path), f"{path}.swing_input_v"),
                          f"{path}.swing_input_v")
    swing_output = _rising(_numbers(_section(data, "swing_output_v", path), f"{path}.swing_output_v"),
                           f"{path}.swing_output_v")
    for name, values in (("swing_input_v", swing_input), ("swing_output_v", swing_output)):
        if len(values) < 4 or not values[0] < 0 < values[-1]:
            raise ParameterError(f"{path}.{name} must hold four values or more on both sides of zero")
    rows = _section(data, "free_level_v", path)
    if not isinstance(rows, list) or len(rows) != len(swing_input):
        raise ParameterError(f"{path}.free_level_v must hold one row for each input swing")
    checked["swing_input_v"], checked["swing_output_v"] = swing_input, swing_output
    checked["free_level_v"] = [_numbers(row, f"{path}.free_level_v[{index}]", len(swing_output))
                               for index, row in enumerate(rows)]
    checked["loop_conductance_s"] = _numbers(_section(data, "loop_conductance_s", path), f"{path}.loop_conductance_s",
                                             len(swing_output), _positive)
    return checked


def validate(data):
    """Check every key of a parameter set; return it with its numbers as floats."""
    checked = {}

    corner = _section(data, "corner", "")
    name = _section(corner, "name", "corner")
    if not isinstance(name, str) or not name:
        raise ParameterError("corner.name is not a name")
    checked["corner"] = {
        "name": name,
        "vdd_v": _positive(_section(corner, "vdd_v", "corner"), "corner.vdd_v"),
        "temp_c": _number(_section(corner, "temp_c", "corner"), "corner.temp_c"),
    }
    if checked["corner"]["temp_c"] <= -273.15:
        raise ParameterError("corner.temp_c lies below absolute zero")

    checked["source_ohm"] = _not_negative(_section(data, "source_ohm", ""), "source_ohm")
    checked["reference_hz"] = _positive(_section(data, "reference_hz", ""), "reference_hz")

    # cell
    cell = _section(data, "cell", "")
    entry = {}
    for key, check in (("gm_s", _positive), ("go_s", _not_negative), ("excess_phase_deg", _number),
                       ("follower_hz", _positive), ("follower_q", _positive), ("cin_f", _not_negative),
                       ("gin_s", _number), ("cout_f", _not_negative), ("g3_a_per_v3", _number),
                       ("g5_a_per_v5", _number)):
        entry[key] = check(_section(cell, key, "cell"), f"cell.{key}")
    if abs(entry["excess_phase_deg"]) >= 45:
        raise ParameterError(f"cell.excess_phase_deg of {entry['excess_phase_deg']:g} is no parasitic zero")
    noise = _section(cell, "noise", "cell")
    frequency = _rising(_numbers(_section(noise, "frequency_hz", "cell.noise"), "cell.noise.frequency_hz",
                                 check=_positive), "cell.noise.frequency_hz")
    density = _numbers(_section(noise, "density_v_per_rthz", "cell.noise"), "cell.noise.density_v_per_rthz",
                       len(frequency), _positive)
    entry["noise"] = {"frequency_hz": frequency, "density_v_per_rthz": density}
    if "common_mode" in cell:
        entry["common_mode"] = _common_mode(cell["common_mode"], "cell.common_mode")
    checked["cell"] = entry

    # nodes
    nodes = _section(data, "nodes", "")
    checked["nodes"] = {}
    for node in NODES:
        part = _section(nodes, node, "nodes")
        path = f"nodes.{node}"
        bank = _rising(_numbers(_section(part, "bank_f", path), f"{path}.bank_f", CODES, _positive), f"{path}.bank_f")
        checked["nodes"][node] = {
            "bank_f": bank,
            "bank_loss_s": _numbers(_section(part, "bank_loss_s", path), f"{path}.bank_loss_s", CODES,
                                    _not_negative),
            "extra_f": _not_negative(_section(part, "extra_f", path), f"{path}.extra_f"),
            "extra_s": _number(_section(part, "extra_s", path), f"{path}.extra_s"),
            "damping_s": _not_negative(part.get("damping_s", 0.0), f"{path}.damping_s"),
        }

    # biquads damped by a resistor across node 1 instead of their second cell
    damped = data.get("damped", [])
    if not isinstance(damped, list) or any(name not in DAMPED_NODES for name in damped) or len(set(damped)) != len(damped):
        raise ParameterError(f"damped must list distinct biquads of {', '.join(DAMPED_NODES)}, not {damped!r}")
    for name, node in DAMPED_NODES.items():
        resistor = checked["nodes"][node]["damping_s"] > 0
        if resistor != (name in damped):
            raise ParameterError(f"nodes.{node}.damping_s must be {'positive' if name in damped else 'zero'} "
                                 f"where {name} is {'' if name in damped else 'not '}damped by a resistor")
    checked["damped"] = list(damped)

    # buffer
    buffer = _section(data, "buffer", "")
    checked["buffer"] = {
        "gain": _positive(_section(buffer, "gain", "buffer"), "buffer.gain"),
        "pole_hz": _positive(_section(buffer, "pole_hz", "buffer"), "buffer.pole_hz"),
    }
    if checked["buffer"]["gain"] > 1.5:
        raise ParameterError(f"buffer.gain of {checked['buffer']['gain']:g} is no follower's")

    # replica
    replica = _section(data, "replica", "")
    codes = _numbers(_section(replica, "codes", "replica"), "replica.codes")
    if any(code != int(code) or not 0 <= code < CODES for code in codes) or len(set(codes)) != len(codes):
        raise ParameterError("replica.codes must be distinct codes from 0 to 31")
    checked["replica"] = {
        "window_s": _positive(_section(replica, "window_s", "replica"), "replica.window_s"),
        "codes": [int(code) for code in codes],
        "swing_v": _numbers(_section(replica, "swing_v", "replica"), "replica.swing_v", len(codes), _positive),
        "offset_swing_v": _number(_section(replica, "offset_swing_v", "replica"), "replica.offset_swing_v"),
        "bank_f": _rising(_numbers(_section(replica, "bank_f", "replica"), "replica.bank_f", CODES, _positive),
                          "replica.bank_f"),
    }
    if len(codes) < 3:
        raise ParameterError("replica.codes needs three codes or more to fit the replica")

    # divider
    divider = _section(data, "divider", "")
    checked["divider"] = {key: _positive(_section(divider, key, "divider"), f"divider.{key}")
                          for key in ("vinp_v", "vinn_v", "vthp_v", "vthn_v", "vcm_v", "vcmr_v")}
    if checked["divider"]["vinp_v"] <= checked["divider"]["vinn_v"]:
        raise ParameterError("divider.vinp_v must lie above divider.vinn_v")
    if checked["divider"]["vthp_v"] <= checked["divider"]["vthn_v"]:
        raise ParameterError("divider.vthp_v must lie above divider.vthn_v")
    return checked


def load(path):
    """Read and check a parameter file."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ParameterError(f"{path}: {error.strerror or error}") from None
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path}: not JSON ({error})") from None
    try:
        return validate(data)
    except ParameterError as error:
        raise ParameterError(f"{path}: {error}") from None


def save(data, path):
    """Check a parameter set and write it."""
    checked = validate(data)
    Path(path).write_text(json.dumps(checked, indent=1) + "\n")
    return checked
