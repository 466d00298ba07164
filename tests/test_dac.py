# ----------------------------------------------------------------------------
# test_dac.py  Known-answer cases for the trim DAC mismatch figures
# ----------------------------------------------------------------------------

import os
import sys

import numpy as np
import pytest
from scipy import special

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))

import dac  # noqa: E402
import howl_model as hm  # noqa: E402
from measure import MeasureError  # noqa: E402

UNIT = 1.2e-9


def norm_tail(x):
    return 0.5 * special.erfc(x / np.sqrt(2))

# every ammeter also carries this leakage, which the readings must keep apart
LEAK = 0.07e-12


# ----------------------------------------------------------------------------
# Synthetic tables
# ----------------------------------------------------------------------------

# cells in the model's order: XB0 to XB3, then XS1 to XS7
SEGMENT = 4


def ideal_bits(segment4_units=16.0):
    """Cell currents of a copy with XS4 (on m6) at segment4_units."""
    cells = UNIT * hm.cell_units()
    cells[SEGMENT + 3] = UNIT * segment4_units
    return cells


def table_text(split, zero, drop=None, garble=None, configs=(0, 1)):
    """A table as the deck writes it: config, the cell ammeters of every
    split copy (cells, half), the output ammeters of every zero copy
    ((+0 sunk by outp, outn), (-0 sunk by outp, outn)) and a node voltage."""
    names = ["config", "hold"]
    for index in range(len(split)):
        names += [f"v.xs{index}.vc{cell}#branch" for cell in range(hm.CELLS)]
        names += [f"v.xs{index}.vch#branch", f"v.xs{index}.voutp#branch"]
    for index in range(len(zero)):
        names += [f"v.xz{index}.vp#branch", f"v.xz{index}.vn#branch"]
    lines = []
    for row, config in enumerate(configs):
        values = [config, 1.1]
        for bits, half in split:
            # an ammeter reads minus the current that the DAC sinks through it
            values += list(-np.asarray(bits)) + [-half, LEAK]
        for plus, minus in zero:
            into_p, into_n = (plus, minus)[min(row, 1)]
            values += [-into_p, -into_n]
        lines.append(" ".join(f"{value:.9e}" for value in values))
    if drop is not None:
        column = names.index(drop)
        names.pop(column)
        lines = [" ".join(line.split()[:column] + line.split()[column + 1:])
                 for line in lines]
    if garble is not None:
        lines[garble] = lines[garble].replace("e", "x", 3)
    return " ".join(names) + "\n" + "\n".join(lines) + "\n"


def zero_copy(step_amps=0.0):
    """Sign + sinks step_amps / 2 more on outp than -0 sinks on outn, so
    the step from -0 to +0 is step_amps."""
    return ((LEAK + step_amps / 2, LEAK), (LEAK, LEAK + step_amps / 2))


def figures_of(split, zero=None):
    zero = [zero_copy()] * len(split) if zero is None else zero
    return dac.dac_figures(*dac.read_run(table_text(split, zero)))


def spread_copies(count, unit, seed=5):
    """Split copies whose units scatter by unit, on a fixed seed."""
    rng = np.random.default_rng(seed)
    units = hm.cell_units()
    cells = UNIT * units * (1 + rng.standard_normal((count, hm.CELLS)) * unit / np.sqrt(units))
    return [(row, 0.5 * UNIT) for row in cells]


# ----------------------------------------------------------------------------
# Split copy of howl_dac
# ----------------------------------------------------------------------------

NETLIST = """
.subckt howl_dac_cell vdd vss gline vcas ctl out dump dummy units=1
XMS1 tap gline vss vss sky130_fd_pr__nfet_01v8 w=2 l=6 mult={units} m={units}
XMC cell vcas tap vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 mult={units} m={units}
XMON out ctl cell vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends howl_dac_cell
.subckt howl_dac vdd vss vbp sgn m6 m5 m4 m3 m2 m1 m0 half outp outn
XMRN gline gline vss vss sky130_fd_pr__nfet_01v8 w=2 l=6 mult=75 m=75
XMD6E seg6 nd6b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XS7 vdd vss gline vcas seg7 sum vdd sumd howl_dac_cell units=16
XS6 vdd vss gline vcas seg6 sum vdd sumd howl_dac_cell units=16
XS5 vdd vss gline vcas seg5 sum vdd sumd howl_dac_cell units=16
XS4 vdd vss gline vcas m6 sum vdd sumd howl_dac_cell units=16
XS3 vdd vss gline vcas seg3 sum vdd sumd howl_dac_cell units=16
XS2 vdd vss gline vcas seg2 sum vdd sumd howl_dac_cell units=16
XS1 vdd vss gline vcas seg1 sum vdd sumd howl_dac_cell units=16
XB3 vdd vss gline vcas m3 sum vdd sumd howl_dac_cell units=8
XB2 vdd vss gline vcas m2 sum vdd sumd howl_dac_cell units=4
XB1 vdd vss gline vcas m1 sum vdd sumd howl_dac_cell
+ units=2
XB0 vdd vss gline vcas m0 sum vdd sumd howl_dac_cell units=1
XMHON sum half hc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 $ half cell switch
XMSP outp sgn sum vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends howl_dac
"""


def test_split_moves_every_cell_to_its_own_port():
    split = dac.split_dac(NETLIST)
    lines = split.splitlines()
    assert lines[0].split()[1] == "howl_dac_split"
    # outputs in the model's order, the segments as the decoder adds them
    assert lines[0].split()[-12:] == [
        "m0_out", "m1_out", "m2_out", "m3_out", "seg1_out", "seg2_out", "seg3_out",
        "m6_out", "seg5_out", "seg6_out", "seg7_out", "half_out"]
    assert "XS4 vdd vss gline vcas m6 m6_out vdd sumd howl_dac_cell units=16" in lines
    assert "XS7 vdd vss gline vcas seg7 seg7_out vdd sumd howl_dac_cell units=16" in lines
    assert "XB1 vdd vss gline vcas m1 m1_out vdd sumd howl_dac_cell units=2" in lines
    assert any(line.startswith("XMHON half_out half hc") for line in lines)
    # the sign switch, the decoder and the reference stay as they are
    assert "XMSP outp sgn sum vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15" in lines
    assert "XMD6E seg6 nd6b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15" in lines
    assert any(line.startswith("XMRN gline gline") for line in lines)


@pytest.mark.parametrize("old, new", [
    ("XB3 vdd vss gline vcas m3 sum", "XB3 vdd vss gline vcas m3 sum3"),
    ("XS5 vdd vss gline vcas seg5 sum", "XS5 vdd vss gline vcas seg5 sum5"),
    # two cells on one control, none on another
    ("XS6 vdd vss gline vcas seg6 sum", "XS6 vdd vss gline vcas seg7 sum"),
    # a segment of 32 units, or a binary cell of 16
    ("XS2 vdd vss gline vcas seg2 sum vdd sumd howl_dac_cell units=16",
     "XS2 vdd vss gline vcas seg2 sum vdd sumd howl_dac_cell units=32"),
    ("XB3 vdd vss gline vcas m3 sum vdd sumd howl_dac_cell units=8",
     "XB3 vdd vss gline vcas m3 sum vdd sumd howl_dac_cell units=16"),
    # a cell on a line that is no control of the trim
    ("XS1 vdd vss gline vcas seg1 sum", "XS1 vdd vss gline vcas m4 sum"),
])
def test_split_of_a_garbled_dac_fails(old, new):
    assert old in NETLIST
    with pytest.raises(MeasureError):
        dac.split_dac(NETLIST.replace(old, new))


def test_split_without_the_dac_fails():
    with pytest.raises(MeasureError):
        dac.split_dac(NETLIST.replace(".subckt howl_dac vdd", ".subckt howl_trim vdd"))


# ----------------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------------

def test_split_currents_known_answer():
    bits, halves = dac.split_currents(table_text([(ideal_bits(), 0.6e-9)], [zero_copy()]))
    assert bits.shape == (1, hm.CELLS)
    assert bits[0] == pytest.approx(ideal_bits(), rel=1e-6)
    assert halves == pytest.approx([0.6e-9], rel=1e-6)


def test_zero_currents_known_answer():
    # +0 sinks 0.18 nA more on outp; -0 the same more on outn
    zeros = dac.zero_currents(table_text([(ideal_bits(), 0.6e-9)], [zero_copy(0.36e-9)]))
    assert zeros[1] == pytest.approx([0.18e-9], rel=1e-6)
    assert zeros[0] == pytest.approx([-0.18e-9], rel=1e-6)


def test_currents_from_folder(tmp_path):
    text = table_text([(ideal_bits(), 0.6e-9)] * 2, [zero_copy()] * 3)
    (tmp_path / dac.TABLE).write_text(text)
    (tmp_path / dac.ZERO_TABLE).write_text(text)
    bits, halves, zeros = dac.read_run(str(tmp_path))
    assert bits.shape == (2, hm.CELLS)
    assert zeros[1].shape == (3,)


def test_folder_without_table_fails(tmp_path):
    with pytest.raises(MeasureError):
        dac.read_run(str(tmp_path))


def test_folder_without_zero_table_fails(tmp_path):
    (tmp_path / dac.TABLE).write_text(table_text([(ideal_bits(), 0.6e-9)], [zero_copy()]))
    with pytest.raises(MeasureError):
        dac.read_run(str(tmp_path))


def test_neither_folder_nor_table_fails(tmp_path):
    with pytest.raises(MeasureError):
        dac.read_run(str(tmp_path / "absent"))


def test_empty_table_fails():
    with pytest.raises(MeasureError):
        dac.read_run("\n")


@pytest.mark.parametrize("column", ["v.xs1.vc3#branch", "v.xs0.vc10#branch",
                                    "v.xs0.vch#branch", "v.xz1.vn#branch"])
def test_missing_ammeter_fails(column):
    text = table_text([(ideal_bits(), 0.6e-9)] * 2, [zero_copy()] * 2, drop=column)
    with pytest.raises(MeasureError):
        dac.read_run(text)


def test_missing_config_column_fails():
    with pytest.raises(MeasureError):
        dac.read_run(table_text([(ideal_bits(), 0.6e-9)], [zero_copy()], drop="config"))


def test_garbled_number_fails():
    with pytest.raises(MeasureError):
        dac.read_run(table_text([(ideal_bits(), 0.6e-9)], [zero_copy()], garble=1))


def test_missing_row_fails():
    with pytest.raises(MeasureError):
        dac.read_run(table_text([(ideal_bits(), 0.6e-9)], [zero_copy()], configs=(0,)))


def test_rows_out_of_order_fail():
    with pytest.raises(MeasureError):
        dac.read_run(table_text([(ideal_bits(), 0.6e-9)], [zero_copy()], configs=(1, 0)))


def test_cell_current_the_wrong_way_fails():
    bits = ideal_bits()
    bits[4] = -bits[4]
    with pytest.raises(MeasureError):
        dac.read_run(table_text([(bits, 0.6e-9)], [zero_copy()]))


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def test_ideal_copies():
    figures = figures_of([(ideal_bits(), 0.5 * UNIT)] * 3)
    assert figures["unit_na"] == pytest.approx(1.2, rel=1e-6)
    assert figures["half_cell_lsb"] == pytest.approx(0.5, rel=1e-6)
    assert figures["dnl_worst_lsb"] == pytest.approx(0.0, abs=1e-6)
    assert figures["dnl_worst_all_lsb"] == pytest.approx(0.0, abs=1e-6)
    assert figures["unit_sigma_pct"] == pytest.approx(0.0, abs=1e-4)
    assert figures["dnl_over_half_pct"] == 0.0
    assert figures["zero_step_lsb"] == pytest.approx(0.0, abs=1e-6)
    assert figures["dnl_over_limit"] == 0
    assert figures["monotonic_copies"] == 3


def segment_copy(segment, units):
    """A copy whose segment (1 to 7, as the decoder adds them) has units."""
    cells = ideal_bits()
    cells[SEGMENT + segment - 1] = UNIT * units
    return cells, 0.5 * UNIT


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_carry_worst_and_rms_in_both_orders(order):
    # XS4 (on m6) of 15.6 and of 16.1 units: carries into 64 of -0.4 and
    # +0.1 LSB, among the 21 segment carries of the three copies
    copies = [segment_copy(4, 15.6), segment_copy(4, 16.0), segment_copy(4, 16.1)]
    figures = figures_of([copies[index] for index in order])
    assert figures["dnl_worst_lsb"] == pytest.approx(0.4, rel=1e-4)
    assert figures["dnl_worst_all_lsb"] == pytest.approx(0.4, rel=1e-4)
    assert figures["dnl_worst_copy"] == order.index(0)
    assert figures["dnl_carry_worst_lsb"] == pytest.approx(0.4, rel=1e-4)
    assert figures["dnl_rms_carry_lsb"] == pytest.approx(
        np.sqrt((0.4 ** 2 + 0.1 ** 2) / 21), rel=1e-4)
    assert figures["dnl_over_limit"] == 1
    assert figures["dnl_copies_over_half"] == 0


@pytest.mark.parametrize("segment, low, every", [(4, 0.45, 0.45), (6, 0.0, 0.45),
                                                 (1, 0.45, 0.45)])
def test_worst_dnl_up_to_64_and_over_all_codes(segment, low, every):
    # a long segment beyond code 64 counts over all codes alone
    figures = figures_of([segment_copy(segment, 16.45), segment_copy(segment, 16.0),
                          segment_copy(segment, 16.0)])
    assert figures["dnl_worst_lsb"] == pytest.approx(low, abs=1e-4)
    assert figures["dnl_worst_all_lsb"] == pytest.approx(every, rel=1e-4)
    assert figures["dnl_worst_copy"] == 0


def test_unit_spread_and_carry_from_many_copies():
    # units of 2 % rms: each segment carry spreads by sqrt(34) x 2 %
    figures = figures_of(spread_copies(2000, 0.02))
    assert figures["unit_sigma_pct"] == pytest.approx(2.0, rel=0.04)
    assert figures["dnl_carry_sigma_lsb"] == pytest.approx(np.sqrt(34) * 0.02, rel=0.04)
    assert figures["dnl_rms_carry_lsb"] == pytest.approx(np.sqrt(34) * 0.02, rel=0.06)
    assert figures["dnl_carry_3sigma_lsb"] == pytest.approx(3 * np.sqrt(34) * 0.02, rel=0.06)


def test_share_over_half_an_lsb_from_the_unit_spread():
    # At 5 % a segment carry alone leaves 8.6 % beyond 0.5 LSB; the share
    # lies between that and the sum over all ten carries.
    figures = figures_of(spread_copies(2000, 0.05))
    each = [2 * norm_tail(0.5 / hm.carry_dnl_sigma(0.05, code)) for code in hm.CARRY_CODES]
    assert 100 * max(each) < figures["dnl_over_half_pct"] < 100 * sum(each)
    assert figures_of(spread_copies(2000, 0.02))["dnl_over_half_pct"] < 0.1


def test_zero_step_known_answer():
    # +0 sinks 0.36 nA more than -0: 0.3 LSB, positive
    figures = figures_of([(ideal_bits(), 0.5 * UNIT)] * 3, [zero_copy(0.36e-9)] * 3)
    assert figures["zero_step_lsb"] == pytest.approx(0.3, rel=1e-5)
    assert figures["zero_step_mean_lsb"] == pytest.approx(0.3, rel=1e-5)
    assert figures["zero_step_mean_na"] == pytest.approx(0.36, rel=1e-5)
    assert figures["monotonic_copies"] == 3


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_zero_step_worst_and_sign_in_both_orders(order):
    zeros = [zero_copy(0.12e-9), zero_copy(-0.6e-9)]
    figures = figures_of([(ideal_bits(), 0.5 * UNIT)] * 3, [zeros[index] for index in order])
    assert figures["zero_step_lsb"] == pytest.approx(0.5, rel=1e-5)
    assert figures["zero_step_mean_lsb"] == pytest.approx(-0.2, rel=1e-4)
    assert figures["zero_step_mean_na"] == pytest.approx(-0.24, rel=1e-4)


def test_short_segment_is_not_monotonic():
    figures = figures_of([(ideal_bits(), 0.5 * UNIT), (ideal_bits(14.5), 0.5 * UNIT),
                          (ideal_bits(), 0.5 * UNIT)])
    assert figures["monotonic_copies"] == 2


def test_zero_step_below_code_minus_one_is_not_monotonic():
    figures = figures_of([(ideal_bits(), 0.5 * UNIT)] * 3, [zero_copy(-3 * UNIT)] * 3)
    assert figures["monotonic_copies"] == 0


def test_two_copies_give_no_spread():
    with pytest.raises(hm.ModelError):
        figures_of([(ideal_bits(), 0.5 * UNIT)] * 2)


def test_no_copies_fail():
    with pytest.raises(MeasureError):
        dac.dac_figures(np.zeros((0, hm.CELLS)), np.zeros(0), {1: np.zeros(0), 0: np.zeros(0)})
