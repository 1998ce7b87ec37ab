"""Finger merging of the extracted gm_cell."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import merge_fingers  # noqa: E402


def test_fingers_sum_and_dummies_drop():
    lines = [
        ".subckt cell a b c vss",
        "X0 a b c vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.6 ps=4 w=2 l=1",
        "X1 c b a vss sky130_fd_pr__nfet_01v8 ad=0.6 pd=4 as=0.5 ps=3 w=2 l=1",
        "X2 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.5 ps=3 w=2 l=1",
        "C0 a vss 1e-15",
        ".ends cell",
    ]
    merged, devices, dropped = merge_fingers.merge(lines)
    assert devices == 1
    assert dropped == 1
    device = [line for line in merged if line.startswith("X")]
    assert len(device) == 1
    fields = dict(item.split("=") for item in device[0].split()[6:])
    assert float(fields["w"]) == pytest.approx(4)
    assert float(fields["ad"]) + float(fields["as"]) == pytest.approx(2.2)
    assert fields["nf"] == "2"
    assert "C0 a vss 1e-15" in merged


def test_different_lengths_stay_apart():
    lines = [
        "X0 a b c vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.5 ps=3 w=2 l=1",
        "X1 a b c vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.5 ps=3 w=2 l=0.5",
    ]
    merged, devices, dropped = merge_fingers.merge(lines)
    assert devices == 2
    assert dropped == 0


def test_garbled_parameter_fails():
    with pytest.raises(ValueError):
        merge_fingers.merge(["X0 a b c vss sky130_fd_pr__nfet_01v8 ad w=2 l=1"])


def test_file_without_devices_fails(tmp_path):
    source = tmp_path / "empty.spice"
    source.write_text("* nothing\n")
    with pytest.raises(SystemExit):
        merge_fingers.main(["merge_fingers.py", str(source), str(tmp_path / "out.spice")])
