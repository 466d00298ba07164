# ----------------------------------------------------------------------------
# test_merge_fingers.py  Parallel fingers of an extracted netlist
# ----------------------------------------------------------------------------

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))

import merge_fingers  # noqa: E402

NFET = "sky130_fd_pr__nfet_01v8"


def netlist(*devices):
    return "\n".join([".subckt cell d g s vss", *devices, "C1 d vss 1e-15", ".ends cell"])


def devices(text):
    return [line for line in text.splitlines() if line.startswith("X")]


def test_swapped_fingers_merge_with_areas_summed():
    text, before, after, dropped = merge_fingers.merge(netlist(
        f"X1 d g s vss {NFET} ad=0.29 pd=2.58 as=0.58 ps=4.58 w=1 l=2",
        f"X2 s g d vss {NFET} ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=2"))
    assert (before, after, dropped) == (2, 1, 0)
    (line,) = devices(text)
    assert line.split()[1:4] == ["d", "g", "s"]
    assert "m=2 mult=2" in line
    # 1.45 um2 of junction over four terminals
    assert "ad=0.3625 as=0.3625" in line
    assert "C1 d vss 1e-15" in text


def test_other_gate_or_size_stays_apart():
    text, _, after, _ = merge_fingers.merge(netlist(
        f"X1 d g s vss {NFET} w=1 l=2",
        f"X2 d s d vss {NFET} w=1 l=2",
        f"X3 d g s vss {NFET} w=2 l=2"))
    assert after == 3
    assert len(devices(text)) == 3


def test_shorted_dummy_left_out_and_resistor_kept():
    text, before, after, dropped = merge_fingers.merge(netlist(
        f"X1 vss vss vss vss {NFET} ad=0.29 pd=2.58 as=0 ps=0 w=1 l=2",
        "X2 d s vss sky130_fd_pr__res_high_po_0p35 l=75"))
    assert (before, after, dropped) == (1, 0, 1)
    assert devices(text) == ["X2 d s vss sky130_fd_pr__res_high_po_0p35 l=75"]


def test_continuation_lines_joined():
    text, _, after, _ = merge_fingers.merge(netlist(
        f"X1 d g s vss {NFET}\n+ w=1 l=2",
        f"X2 d g s vss {NFET} w=1 l=2"))
    assert after == 1
    assert "m=2" in devices(text)[0]


@pytest.mark.parametrize("device", [
    f"X1 d g s vss {NFET} w=1",
    f"X1 d g s vss {NFET} w=abc l=2",
    f"X1 d g s vss {NFET} w=1 l=2 nf",
    f"X1 d g s vss {NFET} w=1 l=2 sa=0.5",
])
def test_garbled_device_fails(device):
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(netlist(device))


def test_missing_file_fails(tmp_path):
    assert merge_fingers.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1


def test_no_subcircuit_fails():
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(f"X1 d g s vss {NFET} w=1 l=2\n")
