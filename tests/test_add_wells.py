"""Tests of the well junctions added to the merged gm_cell netlist."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import add_wells  # noqa: E402

WELLS = """* junctions
xwell_xp xp vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=38.621 perim=24.860
xwell_sp sp vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=26.858 perim=21.120
"""

NETLIST = """* cell
.subckt gm_cell inp inn outp outn vcm ib pd vdd vss
Cw1 xp vss 1e-15
.ends gm_cell
"""


def test_capacitance_matches_the_kit_diode_in_ngspice():
    # ngspice with the combined library at tt gave 16.91 fF for this well at 1.3 V reverse
    assert add_wells.capacitance(38.621, 24.860, 1.3) == pytest.approx(16.91, rel=0.005)


def test_capacitance_falls_with_reverse_bias_and_scales_with_size():
    assert add_wells.capacitance(38.621, 24.86, 0.5) > add_wells.capacitance(38.621, 24.86, 1.3)
    assert add_wells.capacitance(2 * 38.621, 2 * 24.86, 1.3) == pytest.approx(
        2 * add_wells.capacitance(38.621, 24.86, 1.3)
    )


def test_junctions_go_before_the_end_of_the_cell(tmp_path):
    wells = tmp_path / "wells.spice"
    wells.write_text(WELLS)
    lines = add_wells.insert(NETLIST.splitlines(), add_wells.junctions(wells), 1.3)
    end = lines.index(".ends gm_cell")
    assert lines[end - 2].startswith("Cwell_xp xp vdd 1.69")
    assert "scale={sw_pw_dnw_cj/" in lines[end - 2]
    assert lines[end - 1].startswith("Cwell_sp sp vdd ")


def test_garbled_or_missing_wells_fail(tmp_path):
    wells = tmp_path / "wells.spice"
    wells.write_text("xwell_xp xp vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=38.6\n")
    with pytest.raises(ValueError):
        add_wells.junctions(wells)
    wells.write_text("* nothing drawn\n")
    with pytest.raises(ValueError):
        add_wells.junctions(wells)
    with pytest.raises(ValueError):
        add_wells.capacitance(0, 24.86, 1.3)


def test_a_netlist_without_the_cell_or_with_junctions_fails(tmp_path):
    wells = tmp_path / "wells.spice"
    wells.write_text(WELLS)
    found = add_wells.junctions(wells)
    with pytest.raises(ValueError):
        add_wells.insert(["* empty"], found, 1.3)
    once = add_wells.insert(NETLIST.splitlines(), found, 1.3)
    with pytest.raises(ValueError):
        add_wells.insert(once, found, 1.3)


def test_temperature_coefficient_lies_between_the_kits_two():
    tempco = add_wells.tempco(38.621, 24.86, 1.3)
    assert add_wells.EDGE_TEMPCO < tempco < add_wells.AREA_TEMPCO
    assert add_wells.tempco(1e6, 1.0, 1.3) == pytest.approx(add_wells.AREA_TEMPCO, rel=1e-4)
