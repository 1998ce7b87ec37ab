"""Tests of the netlist rewriting of the in-place cell testbench."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import cell_gm  # noqa: E402

BIQUAD = """* two cells
.subckt pair inp inn outp outn vcm ib vdd vss
xgm1 inp inn n1p n1n vcm ib vss vdd vss gm_cell
xgm2 n1p n1n outn outp vcm ib vss vdd vss gm_cell
xc1 n1p n1n d0 vdd vss cap_bank cfix=1p
.ends pair
"""


def test_sense_sources_follow_each_output_in_order():
    text = cell_gm.sensed(BIQUAD, "pair")
    lines = text.splitlines()
    assert "xgm1 inp inn xgm1_sp xgm1_sn vcm ib vss vdd vss gm_cell" in lines
    assert "vsxgm1p xgm1_sp n1p 0" in lines
    assert "vsxgm1n xgm1_sn n1n 0" in lines
    # crossed outputs keep their crossing
    assert "vsxgm2p xgm2_sp outn 0" in lines
    assert "vsxgm2n xgm2_sn outp 0" in lines
    assert "xc1 n1p n1n d0 vdd vss cap_bank cfix=1p" in lines


def test_only_voltage_sources_are_added():
    # Any other added device would draw mismatch and shift every later draw of the kit.
    before = BIQUAD.splitlines()
    added = [line for line in cell_gm.sensed(BIQUAD, "pair").splitlines() if line not in before]
    changed = [line for line in added if not line.startswith("v")]
    assert len(changed) == 2 and all(line.startswith("xgm") for line in changed)


def test_replica_outputs_held_and_inputs_driven():
    replica = "xgm inp inn outp outn vcmr ib pd vdd vss gm_cell\n"
    lines = cell_gm.replica_held(replica).splitlines()
    assert "xgm xgm_ip xgm_in xgm_sp xgm_sn vcmr ib pd vdd vss gm_cell" in lines
    assert "vdxgmp xgm_ip inp dc 0 ac 0.5" in lines
    assert "vdxgmn xgm_in inn dc 0 ac 0.5 180" in lines
    assert "ehxgmp outp vss vcmr vss 1" in lines


def test_a_netlist_without_cells_fails():
    with pytest.raises(cell_gm.BenchError):
        cell_gm.sensed("* empty\nr1 a b 1k\n", "empty")
    with pytest.raises(cell_gm.BenchError):
        cell_gm.replica_held(BIQUAD)
