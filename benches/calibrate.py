"""Calibration of the whole circuit, then AC sweeps with the code held."""

import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
PARENTS = ["biquad", "filter", "replica", "santrimfilter"]
LOGIC = ROOT / "build" / "rtl" / "sar_cal_cosim.so"

# bench timing
RELEASE_NS = 100
STOP_US = 5.65
CLOCK_PERIODS = 94
TONE_HZ = 1e6
MIDDLE_CODE = 16
GROUP_DELAY_BAND_HZ = 7e6

VALUE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)", re.M)


class BenchError(RuntimeError):
    pass


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"run under signoff: {', '.join(missing)} not set")
    if not LOGIC.exists():
        raise BenchError(f"{LOGIC} is missing: run make first")
    return (Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
            Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"]))


def includes(header, netlist, parents=PARENTS):
    lines = [f'.include "{header}"', f'.include "{netlist}"']
    lines += [f'.include "{ROOT / "spice" / (name + ".spice")}"' for name in parents]
    return "\n".join(lines)


def transient_deck(header, netlist, vdd):
    return f"""santrimfilter calibration transient
{includes(header, netlist)}
.model sar_logic d_cosim simulation="{LOGIC}"

* A relative tolerance of 1e-3 moved the replica swing by 0.3% against 1e-4 and halves the run.
.option reltol=1e-3

* supply, reference, clock and reset
vdd vdd 0 {{vdd}}
vref vref_source 0 1.2
rref vref_source vref 100
* The clock stops after the calibration, which it is needed for, to shorten the run.
vclk clk_source 0 pulse(0 {{vdd}} 10n 1n 1n 24n 50n {CLOCK_PERIODS})
rclk clk_source clk 50
vrst rst_source 0 pwl(0 0 {RELEASE_NS}n 0 {RELEASE_NS + 1}n {{vdd}})
rrst rst_source rst_n 1k

* mixer tone, 0.5 Vpp differential at 1.10 V
vinp inp_source 0 sin(1.1 0.125 {TONE_HZ:g})
vinn inn_source 0 sin(1.1 -0.125 {TONE_HZ:g})
rinp inp_source inp 200
rinn inn_source inn 200

xtop inp inn outp outn vref clk rst_n done code0 code1 code2 code3 code4 vdd 0 santrimfilter

* ADC load
cadcp outp 0 2p
cadcn outn 0 2p

.control
save v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(xtop.strobe) v(xtop.rep_half) v(xtop.xcore.rp) v(xtop.xcore.rn)
+ v(xtop.xcore.vcm) v(xtop.xcore.xfilt.xbq1.n1p) v(xtop.xcore.xfilt.xbq1.n1n) v(xtop.xcore.xfilt.xbq2.n1p)
+ v(xtop.xcore.xfilt.xbq2.n1n) v(xtop.xcore.fp) v(xtop.xcore.fn) i(vdd) i(vref)
tran 1n {STOP_US}u
meas tran op_vcm find v(xtop.xcore.vcm) at=0
meas tran op_n1p_a find v(xtop.xcore.xfilt.xbq1.n1p) at=0
meas tran op_n1n_a find v(xtop.xcore.xfilt.xbq1.n1n) at=0
meas tran op_n1p_b find v(xtop.xcore.xfilt.xbq2.n1p) at=0
meas tran op_n1n_b find v(xtop.xcore.xfilt.xbq2.n1n) at=0
meas tran op_fp find v(xtop.xcore.fp) at=0
meas tran op_fn find v(xtop.xcore.fn) at=0
meas tran t_done when v(done)={vdd / 2:g} rise=1
meas tran t_strobe_first when v(xtop.strobe)={vdd / 2:g} rise=1
meas tran t_strobe when v(xtop.strobe)={vdd / 2:g} rise=5
meas tran t_rounding when v(xtop.strobe)={vdd / 2:g} rise=6
meas tran t_half_on when v(xtop.rep_half)={vdd / 2:g} rise=1
meas tran t_half_off when v(xtop.rep_half)={vdd / 2:g} fall=1
let replica_out = v(xtop.xcore.rp) - v(xtop.xcore.rn)
meas tran swing_first find replica_out at=$&t_strobe_first
meas tran swing find replica_out at=$&t_strobe
meas tran swing_rounding find replica_out at=$&t_rounding
let window_start = t_done + 50e-9
let window_stop = window_start + {1 / TONE_HZ:g}
meas tran i_vdd avg i(vdd) from=$&window_start to=$&window_stop
meas tran i_vref avg i(vref) from=$&window_start to=$&window_stop
meas tran level0 find v(code0) at={STOP_US - 0.01}u
meas tran level1 find v(code1) at={STOP_US - 0.01}u
meas tran level2 find v(code2) at={STOP_US - 0.01}u
meas tran level3 find v(code3) at={STOP_US - 0.01}u
meas tran level4 find v(code4) at={STOP_US - 0.01}u
.endc
.end
"""


def core_fixture(code, vdd, cal_pd, note):
    """Supply, code and control levels, the mixer source, the core and the ADC load."""
    code_levels = "\n".join(f"vcode{bit} code{bit} 0 {vdd if code >> bit & 1 else 0}" for bit in range(5))
    return f"""* supply and reference
vdd vdd 0 {{vdd}}
vref vref_source 0 1.2
rref vref_source vref 100

* {note}
{code_levels}
vcalpd cal_pd 0 {cal_pd}
vreprst rep_rst 0 0
vrepint rep_int 0 0
vchop chop 0 0
vrephalf rep_half 0 0
vstrobe strobe 0 0

* differential input through the mixer's source resistance
vinp inp_source 0 dc 1.1 ac 0.5
vinn inn_source 0 dc 1.1 ac 0.5 180
rinp inp_source inp 200
rinn inn_source inn 200

xcore inp inn outp outn vref code0 code1 code2 code3 code4 rep_rst rep_int chop rep_half strobe cal_pd comp vdd 0
+ santrimfilter_core

* ADC load
cadcp outp 0 2p
cadcn outn 0 2p
"""


def ac_deck(header, netlist, code, vdd):
    middle = "\n".join(f"alter vcode{bit} dc={vdd if MIDDLE_CODE >> bit & 1 else 0}" for bit in range(5))
    return f"""santrimfilter AC sweeps with the code held
{includes(header, netlist)}

{core_fixture(code, vdd, '{vdd}', 'code held on the bank drivers, calibration powered down')}
.control
save v(outp) v(outn)
ac dec 200 10k 200meg
let h = v(outp) - v(outn)
wrdata trimmed.txt real(h) imag(h)
{middle}
ac dec 200 10k 200meg
let h = v(outp) - v(outn)
wrdata untrimmed.txt real(h) imag(h)
.endc
.end
"""


def child_seconds():
    times = os.times()
    return times.children_user + times.children_system


def ngspice(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    started = child_seconds()
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    output = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(output)
    if done.returncode != 0:
        raise BenchError(f"ngspice {name} exited with {done.returncode}; see {folder / (name + '.log')}")
    for line in output.splitlines():
        if re.search(r"^\s*(Error|ERROR|error:)|^Fatal|Timestep too small|simulation\(s\) aborted|failed!", line):
            raise BenchError(f"ngspice {name}: {line.strip()}")
    seconds = child_seconds() - started
    print(f"calibrate: {name} finished", file=sys.stderr)
    return {key.lower(): float(value) for key, value in VALUE.findall(output)}, seconds


def sweep(path):
    table = measure.read_columns(path, 4)
    return table[:, 0], table[:, 1] + 1j * table[:, 3]


def logic_level(value, vdd, name):
    if value > 0.9 * vdd:
        return 1
    if value < 0.1 * vdd:
        return 0
    raise BenchError(f"{name} sits at {value:.3f} V, not a logic level")


def check_operating_point(values):
    vcm = values["op_vcm"]
    for name in ("op_n1p_a", "op_n1n_a", "op_n1p_b", "op_n1n_b"):
        if abs(values[name] - vcm) > 0.1:
            raise BenchError(f"the operating point is not the running one: {name} = {values[name]:.3f} V against vcm {vcm:.3f} V")
    for name in ("op_fp", "op_fn"):
        if abs(values[name] - vcm) > 0.15:
            raise BenchError(f"the operating point is not the running one: {name} = {values[name]:.3f} V")


def check_rounding_step(values):
    if not values["t_strobe"] < values["t_half_on"] < values["t_rounding"] < values["t_half_off"] <= values["t_done"]:
        raise BenchError("rep_half is not high from after the last bit's strobe through the rounding strobe to done")


def main():
    header, netlist, folder, vdd = environment()

    print("calibrate: transient with the SAR acting", file=sys.stderr)
    values, _ = ngspice(folder, "transient", transient_deck(header, netlist, vdd))
    needed = ["op_vcm", "op_n1p_a", "op_n1n_a", "op_n1p_b", "op_n1n_b", "op_fp", "op_fn", "t_done", "t_strobe_first",
              "t_strobe", "t_rounding", "t_half_on", "t_half_off", "swing_first", "swing", "swing_rounding", "i_vdd",
              "i_vref"]
    needed += [f"level{bit}" for bit in range(5)]
    missing = [name for name in needed if name not in values]
    if missing:
        raise BenchError(f"the transient measured nothing for {', '.join(missing)}")
    check_operating_point(values)
    check_rounding_step(values)
    code = sum(logic_level(values[f"level{bit}"], vdd, f"code{bit}") << bit for bit in range(5))

    print(f"calibrate: code {code}, AC sweeps", file=sys.stderr)
    ngspice(folder, "ac", ac_deck(header, netlist, code, vdd))
    frequency, trimmed = sweep(folder / "trimmed.txt")
    _, untrimmed = sweep(folder / "untrimmed.txt")

    power = -(values["i_vdd"] * vdd + values["i_vref"] * 1.2)
    print(f"code = {code}")
    print(f"done_us = {values['t_done'] * 1e6:.4f}")
    print(f"replica_swing_v = {values['swing']:.4f}")
    print(f"replica_swing_first_v = {values['swing_first']:.4f}")
    print(f"replica_swing_rounding_v = {values['swing_rounding']:.4f}")
    print(f"f3db_mhz = {measure.f3db(frequency, trimmed) / 1e6:.4f}")
    print(f"f3db_untrimmed_mhz = {measure.f3db(frequency, untrimmed) / 1e6:.4f}")
    print(f"gd_dev_pct = {measure.group_delay_deviation_pct(frequency, trimmed, GROUP_DELAY_BAND_HZ):.3f}")
    print(f"power_mw = {power * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError, OSError, KeyError) as error:
        sys.exit(f"calibrate: {error}")
