"""Model parameters from the block benches, then the model against the transistors."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

# The package shares this script's name, so it is imported before the benches folder joins the path.
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import model  # noqa: E402
from model import cell as cells  # noqa: E402
from model import design_figures, distortion, noise, parameters  # noqa: E402
from model import replica as replicas  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import calibrate  # noqa: E402
import cell_gm  # noqa: E402
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CHECKED_CODES = (0, 12, 31)
REFERENCE_HZ = 10e6
DAMPING_HZ = 100e3
UNDAMPED_LIMIT_S = 1e-6
FIT_TO_HZ = 30e6
CODES = 32
# One output of the bias reference, the others tied off as in the top level
BIAS = """xbias ib_ref vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd 0 bias_ref
vbias ib_ref ib 0"""
NOISE_LOAD_OHM = 4e3
G3_RANGE_V = 0.3

# common mode of the lone cell
COMMON_MODE_OFFSETS_V = (-0.04, -0.02, 0.0, 0.02, 0.04)
COMMON_MODE_SWEEP = "ac dec 20 100k 100meg"
GM_SLOPE_HZ = 100e3
SENSITIVITY_STEP_V = 0.01
FREE_RANGE_V = 0.45
FREE_STEP_V = 0.05

# replica sequence, as the SAR runs it
PERIOD = 50e-9
EDGE = 1e-9
FIRST_RESET = 4 * PERIOD
STEP = 2.5 * PERIOD
READ_DELAY = 5e-9
REPLICA_STEP = 0.5e-9
REPLICA_CODES = (0, 8, 16, 24, 31)
OFFSET_CODE = 12

# transistor sweep
SWEEP = "ac dec 100 10k 100meg"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PRINTED = re.compile(rf"^\s*(\w+)\s*=\s*({NUMBER})(?:\s*,\s*({NUMBER}))?", re.M)
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}

BenchError = calibrate.BenchError


# netlist reading
def spice_number(text):
    """A SPICE number with its scale suffix (2.648p, 101f, 1meg)."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise BenchError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


joined_lines = cell_gm.joined_lines


def bank_sizes(text):
    """cfix and cunit of each node's bank, from the biquad instances of the filter netlist."""
    nodes = {"xbq1": ("c1a", "c2a"), "xbq2": ("c1b", "c2b")}
    sizes = {}
    for line in joined_lines(text):
        words = line.split()
        if not words or words[0].lower() not in nodes:
            continue
        values = dict(word.lower().split("=", 1) for word in words if "=" in word)
        first, second = nodes[words[0].lower()]
        try:
            sizes[first] = (spice_number(values["c1fix"]), spice_number(values["c1unit"]))
            sizes[second] = (spice_number(values["c2fix"]), spice_number(values["c2unit"]))
        except KeyError as missing:
            raise BenchError(f"{words[0]} sets no {missing.args[0]}") from None
    absent = [node for node in parameters.NODES if node not in sizes]
    if absent:
        raise BenchError(f"the filter netlist gives no bank for {', '.join(absent)}")
    return sizes


def source_ohm(fixture):
    """The mixer's source resistance a side, as the calibrate fixture sets it."""
    match = re.search(r"^rinp\s+inp_source\s+inp\s+(\S+)\s*$", fixture, re.M)
    if not match:
        raise BenchError("the calibrate fixture has no source resistor rinp")
    return spice_number(match.group(1))


def passive_biquad(text):
    """The biquads with their cells taken out and a probe source on each side of both nodes."""
    result, found = cell_gm.rewrite(text, lambda *groups: [])
    ends = re.findall(r"^\.ends (biquad\w*)\s*$", result, re.M)
    if not ends or any(end not in ("biquad", "biquad_rd") for end in ends):
        raise BenchError(f"the biquad netlist ends {', '.join(ends) or 'no subcircuit'}, not biquad or biquad_rd")
    expected = sum(4 if end == "biquad" else 3 for end in ends)
    if found != expected:
        raise BenchError(f"expected {expected} gm_cell instances in the biquads, found {found}")
    probes = "\n".join(f"vprobe{node}{side} {net}{side} vcm dc 0 ac {level}"
                       for node, net in (("1", "n1"), ("2", "out")) for side, level in (("p", 0.5), ("n", -0.5)))
    return re.sub(r"^(\.ends biquad\w*)\s*$", lambda match: probes + "\n" + match.group(1), result, flags=re.M)


def replica_bank_sizes(text):
    """cfix and cunit of each of the replica's two banks, from the defaults of the replica subcircuit."""
    header = next((line for line in joined_lines(text) if line.lower().startswith(".subckt replica ")), None)
    if header is None:
        raise BenchError("the replica netlist has no .subckt replica")
    values = dict(word.lower().split("=", 1) for word in header.split() if "=" in word)
    try:
        return spice_number(values["cfix"]), spice_number(values["cunit"])
    except KeyError as missing:
        raise BenchError(f"the replica sets no {missing.args[0]}") from None


# ngspice output
def printed(path):
    """Every `name = value` or `name = real,imag` line of an ngspice log, by lower-case name."""
    values = {}
    for name, real, imag in PRINTED.findall(Path(path).read_text()):
        values[name.lower()] = complex(float(real), float(imag)) if imag else float(real)
    return values


def needed(values, names, deck):
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"the {deck} deck gave no {', '.join(missing[:4])}{' ...' if len(missing) > 4 else ''}")
    return [values[name] for name in names]


def run(folder, name, text):
    print(f"model: {name} deck", file=sys.stderr)
    _, seconds = calibrate.ngspice(folder, name, text)
    return printed(folder / f"{name}.log"), seconds


def complex_table(path, count):
    """Frequency and `count` complex columns of a wrdata file of real and imaginary parts."""
    table = measure.read_columns(path, 4 * count)
    frequency = table[:, 0]
    return frequency, [table[:, 4 * k + 1] + 1j * table[:, 4 * k + 3] for k in range(count)]


# decks
def divider_deck(header, netlist):
    return f"""model: reference divider taps
{calibrate.includes(header, netlist, ())}
vref vref_source 0 1.2
rref vref_source vref 100
xdiv vref vcm vinp vinn vcmr vthp vthn 0 ref_divider
.control
op
let tap_vinp = v(vinp)
let tap_vinn = v(vinn)
let tap_vthp = v(vthp)
let tap_vthn = v(vthn)
let tap_vcm = v(vcm)
let tap_vcmr = v(vcmr)
print tap_vinp tap_vinn tap_vthp tap_vthn tap_vcm tap_vcmr
.endc
.end
"""


def lone_cell(header, netlist, vcm):
    """One gm_cell with its supply, common mode and bias from the reference, as in the filter."""
    return f"""{calibrate.includes(header, netlist, ())}
xcell inp inn outp outn vcm ib pd vdd 0 gm_cell

* supply, common mode and bias from the reference, as in the filter
vsup vdd 0 {{vdd}}
vcm vcm 0 {vcm:.6f}
vpd pd 0 0
{BIAS}"""


def cell_deck(header, netlist, vcm):
    return f"""model: lone gm_cell
{lone_cell(header, netlist, vcm)}

* differential input about vcm, sensed in 0 V sources
vdrive drive 0 dc 0 ac 1
einp inp_e vcm drive 0 0.5
einn inn_e vcm drive 0 -0.5
vip inp_e inp 0
vin inn_e inn 0

* outputs held at vcm, driven differentially for the output admittance
vodrive odrive 0 dc 0 ac 0
eop hold_p vcm odrive 0 0.5
eon hold_n vcm odrive 0 -0.5
vsp outp hold_p 0
vsn outn hold_n 0

.control
op
let bias_ua = i(vbias) * 1e6
print bias_ua
ac dec 20 100k 100meg
let y21 = (i(vsp) - i(vsn)) / 2
let y11 = (i(vip) - i(vin)) / 2
wrdata forward.txt real(y21) imag(y21) real(y11) imag(y11)
alter vdrive ac=0
alter vodrive ac=1
ac dec 20 100k 100meg
let y22 = -(i(vsp) - i(vsn)) / 2
let y12 = (i(vip) - i(vin)) / 2
wrdata reverse.txt real(y22) imag(y22) real(y12) imag(y12)
dc vdrive -{G3_RANGE_V + 0.1:g} {G3_RANGE_V + 0.1:g} 0.005
let id = (i(vsp) - i(vsn)) / 2
wrdata sweep.txt id
.endc
.end
"""


def cell_noise_deck(header, netlist, vcm):
    return f"""model: lone gm_cell noise
{lone_cell(header, netlist, vcm)}
vdrive drive 0 dc 0 ac 1
einp inp vcm drive 0 0.5
einn inn vcm drive 0 -0.5

* noiseless differential load, so the cell's own noise alone is referred
gload outp outn outp outn {1 / NOISE_LOAD_OHM:g}

.control
noise v(outp,outn) vdrive dec 10 10k 100meg
setplot noise1
wrdata noise.txt inoise_spectrum
.endc
.end
"""


def cell_common_mode_deck(header, netlist, vcm):
    """Lone cell with its outputs held, their common mode and difference driven, as is the inputs' common mode."""
    steps = []
    for side, source in (("in", "vicm"), ("out", "vocm")):
        for index, offset in enumerate(COMMON_MODE_OFFSETS_V):
            steps += [f"alter {source} dc={offset:g}", f"ac lin 1 {GM_SLOPE_HZ:g} {GM_SLOPE_HZ:g}",
                      f"let gm_{side}_{index} = real(i(vsp) - i(vsn)) / 2", f"print gm_{side}_{index}"]
        steps.append(f"alter {source} dc=0")
    steps += ["alter vdrive ac=0", "alter vocm ac=1"]
    for index, swing in enumerate(sweep_grid()):
        steps += [f"alter vodrive dc={swing:.6g}", f"ac lin 1 {GM_SLOPE_HZ:g} {GM_SLOPE_HZ:g}",
                  f"let loop_{index} = -real(i(vsp) + i(vsn)) / 2", f"print loop_{index}"]
    steps += ["alter vodrive dc=0", "alter vocm ac=0"]
    offsets = COMMON_MODE_OFFSETS_V
    step = (offsets[-1] - offsets[0]) / (len(offsets) - 1)
    return f"""model: lone gm_cell common mode
{lone_cell(header, netlist, vcm)}

* differential and common-mode input about vcm, sensed in 0 V sources
vdrive drive 0 dc 0 ac 0
vicm icm vcm dc 0 ac 0
einp inp_e icm drive 0 0.5
einn inn_e icm drive 0 -0.5
vip inp_e inp 0
vin inn_e inn 0

* outputs held about a common mode, both driven
vocm ocm vcm dc 0 ac 0
vodrive odrive 0 dc 0
eop hold_p ocm odrive 0 0.5
eon hold_n ocm odrive 0 -0.5
vsp outp hold_p 0
vsn outn hold_n 0

.control
op
alter vocm ac=1
{COMMON_MODE_SWEEP}
let ycm_out = -(i(vsp) + i(vsn)) / 2
wrdata common_output.txt real(ycm_out) imag(ycm_out)
alter vocm ac=0
alter vicm ac=1
{COMMON_MODE_SWEEP}
let ycm_in = (i(vip) + i(vin)) / 2
let ycm_forward = (i(vsp) + i(vsn)) / 2
wrdata common_input.txt real(ycm_in) imag(ycm_in) real(ycm_forward) imag(ycm_forward)
alter vicm ac=0
alter vdrive ac=1
{chr(10).join(steps)}
dc vdrive -{G3_RANGE_V + 0.1:g} {G3_RANGE_V + 0.1:g} {SENSITIVITY_STEP_V:g} vicm {offsets[0]:g} {offsets[-1]:g} {step:g}
let id = (i(vsp) - i(vsn)) / 2
wrdata sensitivity.txt id
.endc
.end
"""


def free_outputs_deck(header, netlist, vcm):
    """Lone cell whose outputs' common mode is left to its CMFB, swept over differential input and output."""
    span = f"-{FREE_RANGE_V:g} {FREE_RANGE_V:g} {FREE_STEP_V:g}"
    return f"""model: lone gm_cell with free outputs
{lone_cell(header, netlist, vcm)}

* differential input about vcm
vdrive drive 0 dc 0
einp inp vcm drive 0 0.5
einn inn vcm drive 0 -0.5

* The floating source sets the outputs' difference only, so the CMFB alone sets their common mode.
vfloat outp outn dc 0

.control
op
dc vfloat {span} vdrive {span}
let level = (v(outp) + v(outn)) / 2
wrdata free.txt level
.endc
.end
"""


def buffer_deck(header, netlist, vcm):
    return f"""model: output buffer into the ADC load
{calibrate.includes(header, netlist, ())}
xbuf inp inn outp outn ib vdd 0 out_buffer
vsup vdd 0 {{vdd}}
{BIAS}
vinp inp 0 dc {vcm:.6f} ac 0.5
vinn inn 0 dc {vcm:.6f} ac -0.5
cadcp outp 0 2p
cadcn outn 0 2p
.control
ac dec 20 100k 100meg
let gain = v(outp) - v(outn)
wrdata buffer.txt real(gain) imag(gain)
.endc
.end
"""


def passive_deck(header, netlist, folder, vdd, vcm, sizes, replica_sizes):
    """Every node's passives in place, the cells taken out, each bank alone and one of the replica's, at all 32 codes."""
    banks = []
    for node, (fixed, unit) in list(sizes.items()) + [("replica", replica_sizes)]:
        banks += [f"xbank_{node} {node}_p {node}_n code0 code1 code2 code3 code4 vdd 0 cap_bank "
                  f"cfix={fixed:.6g} cunit={unit:.6g}",
                  f"vb{node}p {node}_p 0 dc {vcm:.6f} ac 0.5",
                  f"vb{node}n {node}_n 0 dc {vcm:.6f} ac -0.5"]
    nodes = {"c1a": ("1", "1"), "c2a": ("1", "2"), "c1b": ("2", "1"), "c2b": ("2", "2")}
    steps = []
    for code in range(CODES):
        steps += [f"alter vcode{bit} dc={vdd if code >> bit & 1 else 0}" for bit in range(5)]
        steps.append(f"ac lin 1 {REFERENCE_HZ:g} {REFERENCE_HZ:g}")
        names = []
        for node, (biquad, probe) in nodes.items():
            sense = f"v.xcore.xfilt.xbq{biquad}.vprobe{probe}"
            steps.append(f"let node_{node}_{code} = -(i({sense}p) - i({sense}n)) / 2")
            steps.append(f"let bank_{node}_{code} = -(i(vb{node}p) - i(vb{node}n)) / 2")
            names += [f"node_{node}_{code}", f"bank_{node}_{code}"]
        steps.append(f"let bank_replica_{code} = -(i(vbreplicap) - i(vbreplican)) / 2")
        names.append(f"bank_replica_{code}")
        steps.append("print " + " ".join(names))
        steps.append("destroy")

    # A damping resistor is flat where the switch losses have gone, so it is read at 100 kHz.
    steps.append(f"ac lin 1 {DAMPING_HZ:g} {DAMPING_HZ:g}")
    for node, (biquad, probe) in nodes.items():
        sense = f"v.xcore.xfilt.xbq{biquad}.vprobe{probe}"
        steps.append(f"let damping_{node} = real(-(i({sense}p) - i({sense}n)) / 2)")
    steps.append("print " + " ".join(f"damping_{node}" for node in nodes))
    return f"""model: node passives and banks at every code
.include "{header}"
.include "{netlist}"
.include "{folder / 'biquad_passive.spice'}"
.include "{ROOT / 'spice' / 'filter.spice'}"
.include "{ROOT / 'spice' / 'replica.spice'}"
.include "{ROOT / 'spice' / 'santrimfilter.spice'}"

{calibrate.core_fixture(0, vdd, '{vdd}', 'code set for each sweep, calibration powered down')}
* each bank alone, with the same code lines
{chr(10).join(banks)}

.control
{chr(10).join(steps)}
.endc
.end
"""


def pulses(edges, vdd):
    """PWL points of a logic line from its level at 0 and its later (time, level) changes, with 1 ns edges."""
    if not edges or edges[0][0] != 0:
        raise BenchError("a logic line needs its level at time 0")
    level = edges[0][1] * vdd
    points = [(0.0, level)]
    for time, high in edges[1:]:
        if high * vdd != level:
            points += [(time, level), (time + EDGE, high * vdd)]
            level = high * vdd
    return " ".join(f"{time * 1e9:.3f}n {value:g}" for time, value in points)


def replica_schedule(codes):
    """Logic edges of the replica steps, and the time at which each swing is read.

    Each step is the SAR's: one period of reset with the trial code set, one period
    of window with the chop at its middle, and the strobe on the closing edge. The
    hold after the strobe is cut to half a period, since the next reset clears the bank.
    """
    reset, integrate, chop, strobe = [(0, 1)], [(0, 0)], [(0, 0)], [(0, 0)]
    bits = {bit: [(0, codes[0] >> bit & 1)] for bit in range(5)}
    reads = []
    for index, code in enumerate(codes):
        start = FIRST_RESET + STEP * index
        if index:
            reset.append((start, 1))
            strobe.append((start, 0))
            chop.append((start + 0.5 * PERIOD, 0))
            for bit in range(5):
                bits[bit].append((start, code >> bit & 1))
        reset.append((start + PERIOD, 0))
        integrate.append((start + PERIOD, 1))
        chop.append((start + 1.5 * PERIOD, 1))
        integrate.append((start + 2 * PERIOD, 0))
        strobe.append((start + 2 * PERIOD, 1))
        reads.append(start + 2 * PERIOD + READ_DELAY)
    stop = FIRST_RESET + STEP * len(codes)
    return {"rst": reset, "int": integrate, "chop": chop, "strobe": strobe, "bits": bits}, reads, stop


def replica_deck(header, netlist, vdd):
    schedule, reads, stop = replica_schedule(REPLICA_CODES)
    lines = []
    for name in ("rst", "int", "chop", "strobe"):
        lines.append(f"v{name} {name}_source 0 pwl({pulses(schedule[name], vdd)})")
        lines.append(f"r{name} {name}_source {name} 100")
    for bit in range(5):
        lines.append(f"vd{bit} d{bit}_source 0 pwl({pulses(schedule['bits'][bit], vdd)})")
        lines.append(f"rd{bit} d{bit}_source d{bit} 100")
        level = vdd if OFFSET_CODE >> bit & 1 else 0
        lines.append(f"vz{bit} z{bit} 0 {level:g}")
    measures = ["let swing = v(rp) - v(rn)", "let offset = v(zp) - v(zn)"]
    for index, time in enumerate(reads):
        measures.append(f"meas tran swing_{index} find swing at={time:.4e}")
        measures.append(f"meas tran offset_{index} find offset at={time:.4e}")
    return f"""model: replica swing at several codes
{calibrate.includes(header, netlist, ('replica',))}

* supply and bench reference
vsup supply 0 {{vdd}}
rsup supply vdd 1
vref vref_source 0 1.2
rref vref_source vref 100

* logic lines through 100 ohm, stepped as the SAR steps them, calibration powered up
{chr(10).join(lines)}
rcalpd 0 cal_pd 100
rhalf 0 half 100

* reference, divider and two replicas, the second with both inputs on vcm
xbias vdd vdd vdd vdd vdd vdd vdd ib8 ib9 vdd vdd vdd vdd 0 bias_ref
xdiv vref vcm vinp vinn vcmr vthp vthn 0 ref_divider
xrep vinp vinn vcm vcmr rst int chop half cal_pd ib9 rp rn d0 d1 d2 d3 d4 vdd 0 replica
xcmp rp rn vthp vthn strobe cal_pd comp compb vdd 0 comparator
cwcmp comp 0 5f
xzero vcm vcm vcm vcmr rst int chop half cal_pd ib8 zp zn z0 z1 z2 z3 z4 vdd 0 replica

.control
save v(rp) v(rn) v(zp) v(zn)
tran {REPLICA_STEP * 1e9:g}n {stop * 1e9:.1f}n
{chr(10).join(measures)}
.endc
.end
"""


def filter_deck(header, netlist, vdd):
    """Transistor AC sweeps of the whole filter at the checked codes, as the calibrate bench sweeps."""
    steps = []
    for code in CHECKED_CODES:
        steps += [f"alter vcode{bit} dc={vdd if code >> bit & 1 else 0}" for bit in range(5)]
        steps += [SWEEP, "let h = v(outp) - v(outn)", f"wrdata filter_{code}.txt real(h) imag(h)", "destroy"]
    return f"""model: filter AC sweeps at codes {', '.join(str(code) for code in CHECKED_CODES)}
{calibrate.includes(header, netlist)}

{calibrate.core_fixture(CHECKED_CODES[0], vdd, '{vdd}', 'code set for each sweep, calibration powered down')}
.control
save v(outp) v(outn)
{chr(10).join(steps)}
.endc
.end
"""


# figures from the decks
def odd_coefficients(voltage, current, span):
    """g1, g3 and g5 of a fifth-order polynomial fitted to a DC sweep within +-span."""
    voltage = np.asarray(voltage, dtype=float)
    current = np.asarray(current, dtype=float)
    inside = np.abs(voltage) <= span + 1e-9
    if inside.sum() < 7:
        raise BenchError("the DC sweep has too few points to fit a cubic")
    coefficients = np.polynomial.polynomial.polyfit(voltage[inside], current[inside], 5)
    return coefficients[1], coefficients[3], coefficients[5]


def single_pole(frequency, gain, fit_to_hz):
    """Low-frequency gain and pole frequency of a follower's response, fitted up to fit_to_hz."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    low = abs(gain[0])
    band = frequency <= fit_to_hz
    target = gain[band] / low

    def residual(values):
        error = 1 / (1 + 1j * frequency[band] / (values[0] * 1e6)) - target
        return np.concatenate([error.real, error.imag])

    result = least_squares(residual, [100.0], bounds=([0.1], [1e6]))
    pole = result.x[0] * 1e6
    if not result.success or pole > 100 * fit_to_hz:
        raise BenchError("the buffer's response shows no pole within a hundred times the band")
    return low, pole


def worst_error_pct(model_hz, transistor_hz):
    """Largest error of the model against the transistors, in percent of the transistor figure, by magnitude."""
    if not model_hz or len(model_hz) != len(transistor_hz):
        raise ValueError("need one model figure for each transistor figure")
    errors = [(model / transistor - 1) * 100 for model, transistor in zip(model_hz, transistor_hz)]
    return max(errors, key=abs)


def cell_parameters(folder):
    frequency, (y21, y11) = complex_table(folder / "forward.txt", 2)
    frequency_r, (y22, y12) = complex_table(folder / "reverse.txt", 2)
    if not np.array_equal(frequency, frequency_r):
        raise BenchError("the forward and reverse sweeps differ in frequency")
    gm, excess, follower_hz, follower_q, fit_error = cells.fit_transconductance(frequency, y21, REFERENCE_HZ,
                                                                                FIT_TO_HZ)
    omega = 2 * math.pi * REFERENCE_HZ
    at_reference = int(np.argmin(np.abs(frequency - REFERENCE_HZ)))
    if abs(frequency[at_reference] / REFERENCE_HZ - 1) > 1e-3:
        raise BenchError("the cell sweep has no point at the reference frequency")

    sweep = measure.read_columns(folder / "sweep.txt", 2)
    g1, g3, g5 = odd_coefficients(sweep[:, 0], sweep[:, 1], G3_RANGE_V)
    if abs(g1 / gm - 1) > 0.05:
        raise BenchError(f"the DC sweep's slope {g1 * 1e6:.1f} uS disagrees with the AC Gm {gm * 1e6:.1f} uS")

    spectrum = measure.read_columns(folder / "noise.txt", 2)
    return {
        "gm_s": gm, "go_s": float(y22[0].real), "excess_phase_deg": excess,
        "follower_hz": follower_hz, "follower_q": follower_q,
        "cin_f": float(y11[at_reference].imag / omega), "gin_s": float(y11[at_reference].real),
        "cout_f": float(y22[at_reference].imag / omega), "g3_a_per_v3": float(g3),
        "g5_a_per_v5": float(g5),
        "noise": {"frequency_hz": spectrum[:, 0].tolist(), "density_v_per_rthz": spectrum[:, 1].tolist()},
    }, fit_error, float(abs(y12[at_reference]) / abs(y21[at_reference]))


def sweep_grid():
    count = int(round(2 * FREE_RANGE_V / FREE_STEP_V)) + 1
    return np.linspace(-FREE_RANGE_V, FREE_RANGE_V, count)


def gm_slope(offsets, gm):
    """dGm/dVcm at zero offset, from a quadratic through Gm at each common-mode offset."""
    if len(offsets) != len(gm) or len(offsets) < 3:
        raise BenchError("need Gm at three common-mode offsets or more")
    return float(np.polynomial.polynomial.polyfit(offsets, gm, 2)[1])


def free_level(path, grid):
    """Outputs' common mode less its value at rest, one row for each differential input, from the 2-D sweep."""
    table = measure.read_columns(path, 2)
    count = len(grid)
    if len(table) != count * count:
        raise BenchError(f"the free-output sweep holds {len(table)} points, expected {count * count}")
    output = table[:, 0].reshape(count, count)
    if np.max(np.abs(output - grid[None, :])) > 1e-6:
        raise BenchError("the free-output sweep does not step the output difference on the expected grid")
    level = table[:, 1].reshape(count, count)
    middle = count // 2
    if abs(grid[middle]) > 1e-9:
        raise BenchError("the free-output grid has no point at zero")
    return level - level[middle, middle]


def odd_sensitivity(path, offsets):
    """Slopes of g1, g3 and g5 against the input common mode, from DC sweeps of the input at each offset."""
    table = measure.read_columns(path, 2)
    count = len(table) // len(offsets)
    if count * len(offsets) != len(table) or count < 7:
        raise BenchError(f"the sensitivity sweep holds {len(table)} points, not a sweep for each of "
                         f"{len(offsets)} offsets")
    voltage = table[:count, 0]
    current = table[:, 1].reshape(len(offsets), count)
    if np.max(np.abs(table[:, 0].reshape(len(offsets), count) - voltage[None, :])) > 1e-9:
        raise BenchError("the sensitivity sweeps step the input differently")
    slope = np.polynomial.polynomial.polyfit(offsets, current, 2)[1]
    _, g3, g5 = odd_coefficients(voltage, slope, G3_RANGE_V)
    return float(g3), float(g5)


def common_mode_parameters(folder, values):
    frequency, (output,) = complex_table(folder / "common_output.txt", 1)
    frequency_i, (admittance, forward) = complex_table(folder / "common_input.txt", 2)
    if not np.array_equal(frequency, frequency_i):
        raise BenchError("the common-mode sweeps differ in frequency")
    if output[0].real <= 0:
        raise BenchError(f"the cell's outputs show {output[0].real * 1e6:.2f} uS of common-mode conductance, "
                         f"no working CMFB")
    gm_in = needed(values, [f"gm_in_{index}" for index in range(len(COMMON_MODE_OFFSETS_V))], "cell_common_mode")
    gm_out = needed(values, [f"gm_out_{index}" for index in range(len(COMMON_MODE_OFFSETS_V))], "cell_common_mode")
    grid = sweep_grid()
    level = free_level(folder / "free.txt", grid)
    loop = needed(values, [f"loop_{index}" for index in range(len(grid))], "cell_common_mode")
    if abs(loop[len(grid) // 2] / output[0].real - 1) > 0.01:
        raise BenchError(f"the loop conductance at rest, {loop[len(grid) // 2] * 1e6:.2f} uS, disagrees with the "
                         f"common-mode sweep's {output[0].real * 1e6:.2f} uS")
    g3_slope, g5_slope = odd_sensitivity(folder / "sensitivity.txt", COMMON_MODE_OFFSETS_V)
    return {
        "frequency_hz": frequency.tolist(),
        "output_admittance_real_s": output.real.tolist(), "output_admittance_imag_s": output.imag.tolist(),
        "input_admittance_real_s": admittance.real.tolist(), "input_admittance_imag_s": admittance.imag.tolist(),
        "transconductance_real_s": forward.real.tolist(), "transconductance_imag_s": forward.imag.tolist(),
        "gm_slope_input_s_per_v": gm_slope(COMMON_MODE_OFFSETS_V, gm_in),
        "gm_slope_output_s_per_v": gm_slope(COMMON_MODE_OFFSETS_V, gm_out),
        "g3_slope_input_a_per_v4": g3_slope, "g5_slope_input_a_per_v6": g5_slope,
        "swing_input_v": grid.tolist(), "swing_output_v": grid.tolist(), "free_level_v": level.tolist(),
        "loop_conductance_s": [float(value) for value in loop],
    }


def node_parameters(values, damped):
    omega = 2 * math.pi * REFERENCE_HZ
    nodes, spread = {}, 0.0
    damped_nodes = [parameters.DAMPED_NODES[name] for name in damped]
    for node in parameters.NODES:
        in_place = np.array(needed(values, [f"node_{node}_{code}" for code in range(CODES)], "passive"))
        alone = np.array(needed(values, [f"bank_{node}_{code}" for code in range(CODES)], "passive"))
        if np.min(alone.real) < -1e-9:
            raise BenchError(f"the {node} bank shows a negative loss ({np.min(alone.real):.3g} S)")
        extra = in_place - alone
        extra_c = extra.imag / omega
        spread = max(spread, float(np.ptp(extra_c) / np.mean(alone.imag / omega)))
        # A loss a little below zero is rounding and is taken as none.
        damping, = needed(values, [f"damping_{node}"], "passive")
        damping = float(damping.real if isinstance(damping, complex) else damping)
        if node in damped_nodes:
            if damping <= 0:
                raise BenchError(f"the {node} node of a damped biquad shows no damping conductance")
        elif abs(damping) > UNDAMPED_LIMIT_S:
            raise BenchError(f"the {node} node shows {damping * 1e6:.3f} uS at {DAMPING_HZ:g} Hz without a damping resistor")
        else:
            damping = 0.0
        nodes[node] = {"bank_f": (alone.imag / omega).tolist(), "bank_loss_s": np.maximum(alone.real, 0).tolist(),
                       "extra_f": float(np.mean(extra_c)), "extra_s": float(np.mean(extra.real)) - damping,
                       "damping_s": damping}
    return nodes, spread


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"run under signoff: {', '.join(missing)} not set")
    return (Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"]),
            float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]), os.environ["SIGNOFF_CORNER"])


def main():
    header, netlist, folder, vdd, temp, corner = environment()
    seconds = {}

    # Read the divider taps, which set every common mode below
    values, seconds["divider"] = run(folder, "divider", divider_deck(header, netlist))
    taps = needed(values, ["tap_vinp", "tap_vinn", "tap_vthp", "tap_vthn", "tap_vcm", "tap_vcmr"], "divider")
    divider = dict(zip(("vinp_v", "vinn_v", "vthp_v", "vthn_v", "vcm_v", "vcmr_v"), taps))
    vcm = divider["vcm_v"]

    # Measure the lone cell and the buffer
    values, seconds["cell"] = run(folder, "cell", cell_deck(header, netlist, vcm))
    bias_ua, = needed(values, ["bias_ua"], "cell")
    if not 1.0 < bias_ua < 10.0:
        raise BenchError(f"the bias reference gives {bias_ua:.3f} uA at the operating point, not its running current")
    _, seconds["cell_noise"] = run(folder, "cell_noise", cell_noise_deck(header, netlist, vcm))
    cell, fit_error, reverse_ratio = cell_parameters(folder)

    # Measure the cell's common mode, held and free
    values, seconds["cell_common_mode"] = run(folder, "cell_common_mode", cell_common_mode_deck(header, netlist, vcm))
    _, seconds["free_outputs"] = run(folder, "free_outputs", free_outputs_deck(header, netlist, vcm))
    cell["common_mode"] = common_mode_parameters(folder, values)
    _, seconds["buffer"] = run(folder, "buffer", buffer_deck(header, netlist, vcm))
    frequency, (gain,) = complex_table(folder / "buffer.txt", 1)
    buffer_gain, buffer_pole = single_pole(frequency, gain, FIT_TO_HZ)

    # Measure every node's passives and banks at every code
    (folder / "biquad_passive.spice").write_text(passive_biquad((ROOT / "spice" / "biquad.spice").read_text()))
    sizes = bank_sizes((ROOT / "spice" / "filter.spice").read_text())
    replica_sizes = replica_bank_sizes((ROOT / "spice" / "replica.spice").read_text())
    values, seconds["passive"] = run(folder, "passive",
                                     passive_deck(header, netlist, folder, vdd, vcm, sizes, replica_sizes))
    omega = 2 * math.pi * REFERENCE_HZ
    replica_bank = [float(value.imag / omega) for value in
                    needed(values, [f"bank_replica_{code}" for code in range(CODES)], "passive")]
    damped = cell_gm.damped_biquads((ROOT / "spice" / "filter.spice").read_text())
    nodes, extra_spread = node_parameters(values, damped)

    # Run the replica through the SAR's steps
    values, seconds["replica"] = run(folder, "replica", replica_deck(header, netlist, vdd))
    swings = needed(values, [f"swing_{index}" for index in range(len(REPLICA_CODES))], "replica")
    offsets = needed(values, [f"offset_{index}" for index in range(len(REPLICA_CODES))], "replica")

    # Write the parameters
    data = {
        "corner": {"name": corner, "vdd_v": vdd, "temp_c": temp},
        "source_ohm": source_ohm(calibrate.core_fixture(0, vdd, 0, "")),
        "reference_hz": REFERENCE_HZ,
        "cell": cell,
        "nodes": nodes,
        "damped": damped,
        "buffer": {"gain": buffer_gain, "pole_hz": buffer_pole},
        "replica": {"window_s": PERIOD, "codes": list(REPLICA_CODES), "swing_v": swings,
                    "offset_swing_v": float(np.mean(offsets)),
                    "bank_f": replica_bank},
        "divider": divider,
    }
    design = model.build(parameters.save(data, folder / "params.json"))

    # Sweep the transistor filter at the checked codes
    _, seconds["filter"] = run(folder, "filter", filter_deck(header, netlist, vdd))

    # Report the blocks
    cell_model = design.filter.cells["bq1_1"]
    print(f"bias_ua = {bias_ua:.4f}")
    print(f"gm_us = {cell['gm_s'] * 1e6:.3f}")
    print(f"gm_10meg_us = {abs(cell_model.transconductance(2j * math.pi * REFERENCE_HZ)) * 1e6:.3f}")
    print(f"excess_phase_deg = {cell['excess_phase_deg']:.4f}")
    print(f"excess_phase_mag_deg = {abs(cell['excess_phase_deg']):.4f}")
    print(f"follower_mhz = {cell['follower_hz'] / 1e6:.2f}")
    print(f"follower_q = {cell['follower_q']:.3f}")
    print(f"gm_fit_err_pct = {fit_error * 100:.3f}")
    print(f"dc_gain_db = {20 * math.log10(cell_model.dc_gain()):.2f}")
    print(f"cin_ff = {cell['cin_f'] * 1e15:.2f}")
    print(f"cout_ff = {cell['cout_f'] * 1e15:.2f}")
    print(f"reverse_pct = {reverse_ratio * 100:.4f}")
    print(f"g3_ua_per_v3 = {cell['g3_a_per_v3'] * 1e6:.3f}")
    print(f"g5_ua_per_v5 = {cell['g5_a_per_v5'] * 1e6:.3f}")
    print(f"noise_1meg_nv = {float(cell_model.noise(1e6)) * 1e9:.2f}")
    common_mode = cell_model.common_mode
    print(f"cm_loop_us = {common_mode.output_admittance[0].real * 1e6:.2f}")
    print(f"cm_forward_us = {common_mode.transconductance[0].real * 1e6:.3f}")
    print(f"gm_slope_in_us_per_v = {common_mode.gm_slope_input * 1e6:.2f}")
    print(f"gm_slope_out_us_per_v = {common_mode.gm_slope_output * 1e6:.3f}")
    print(f"g3_slope_in_ua_per_v4 = {common_mode.g3_slope_input * 1e6:.2f}")
    print(f"g5_slope_in_ua_per_v6 = {common_mode.g5_slope_input * 1e6:.1f}")
    print(f"cm_loop_0v25_us = {float(common_mode.conductance(0.25)) * 1e6:.2f}")
    print(f"cm_free_out_0v25_mv = {float(common_mode.level(0.0, 0.25)) * 1e3:.3f}")
    print(f"cm_free_in_0v25_mv = {float(common_mode.level(0.25, 0.0)) * 1e3:.3f}")
    print(f"buffer_gain = {buffer_gain:.4f}")
    print(f"buffer_pole_mhz = {buffer_pole / 1e6:.2f}")
    for node in parameters.NODES:
        print(f"node_{node}_c12_pf = {design.filter.node_capacitance(node, 12) * 1e12:.4f}")
    print(f"node_extra_spread_pct = {extra_spread * 100:.3f}")
    print(f"threshold_ratio = {design.threshold_ratio:.4f}")
    print(f"replica_loss_ns = {design.replica.loss * 1e9:.3f}")
    print(f"replica_extra_ff = {design.replica.extra_c * 1e15:.2f}")
    print(f"replica_fit_err_pct = {design.replica_fit_error * 100:.3f}")
    print(f"replica_offset_mv = {data['replica']['offset_swing_v'] * 1e3:.3f}")

    # Predict the trim and the filter's figures
    trim = design.trim()
    print(f"model_trim_code = {trim.code}")
    print(f"model_crossing_code = {replicas.continuous_code(design.replica, design.threshold):.3f}")
    print(f"f3db_trimmed_mhz = {trim.f3db_hz / 1e6:.4f}")
    print(f"noise_uv = {noise.integrated(design.filter, 12, 100e3, 10e6, temp) * 1e6:.2f}")
    print(f"hd3_dbc = {distortion.dbc(distortion.hd3(design.filter, 12, 0.25, 1e6)):.2f}")
    for node, level in distortion.node_common_mode(design.filter, 12, 0.25, 1e6).items():
        if node != "in":
            print(f"node_{node}_cm_2f_mv = {abs(level) * 1e3:.3f}")
    print(f"im3_dbc = {distortion.dbc(distortion.im3(design.filter, 12, 0.125, 4.5e6, 5.5e6)):.2f}")

    # Compare with the transistors at each checked code
    model_hz, transistor_hz = [], []
    for code in CHECKED_CODES:
        frequency, response = calibrate.sweep(folder / f"filter_{code}.txt")
        predicted = design.filter.response(frequency, code)
        model_hz.append(measure.f3db(frequency, predicted))
        transistor_hz.append(measure.f3db(frequency, response))
        delay_model = measure.group_delay(frequency, predicted)[0]
        delay_transistor = measure.group_delay(frequency, response)[0]
        print(f"f3db_model_c{code}_mhz = {model_hz[-1] / 1e6:.4f}")
        print(f"f3db_transistor_c{code}_mhz = {transistor_hz[-1] / 1e6:.4f}")
        print(f"f3db_err_c{code}_pct = {(model_hz[-1] / transistor_hz[-1] - 1) * 100:.3f}")
        print(f"delay_model_c{code}_ns = {delay_model * 1e9:.3f}")
        print(f"delay_transistor_c{code}_ns = {delay_transistor * 1e9:.3f}")
    design_figures.report(design, trim.code, temp)
    print(f"cpu_s = {sum(seconds.values()):.1f}")
    print(f"f3db_err_pct = {abs(worst_error_pct(model_hz, transistor_hz)):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError, model.ParameterError, model.ModelError, OSError, ValueError) as error:
        sys.exit(f"model: {error}")
