# ----------------------------------------------------------------------------
# test_dac.py  Known-answer cases for the trim DAC mismatch figures
# ----------------------------------------------------------------------------

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))

import dac  # noqa: E402
import howl_model as hm  # noqa: E402
from measure import MeasureError  # noqa: E402

UNIT = 1.2e-9
# every ammeter also carries this leakage, which the readings must keep apart
LEAK = 0.07e-12


# ----------------------------------------------------------------------------
# Synthetic tables
# ----------------------------------------------------------------------------

def ideal_bits(bit6_units=64.0):
    return UNIT * np.array([1, 2, 4, 8, 16, 32, bit6_units], dtype=float)


def table_text(split, zero, drop=None, garble=None, configs=(0, 1)):
    """A table as the deck writes it: config, the cell ammeters of every
    split copy (bits, half), the output ammeters of every zero copy
    ((+0 sunk by outp, outn), (-0 sunk by outp, outn)) and a node voltage."""
    names = ["config", "hold"]
    for index in range(len(split)):
        names += [f"v.xs{index}.vb{bit}#branch" for bit in range(7)]
        names += [f"v.xs{index}.vbh#branch", f"v.xs{index}.voutp#branch"]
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
    units = 2.0 ** np.arange(7)
    bits = UNIT * units * (1 + rng.standard_normal((count, 7)) * unit / np.sqrt(units))
    return [(row, 0.5 * UNIT) for row in bits]


# ----------------------------------------------------------------------------
# Split copy of howl_dac
# ----------------------------------------------------------------------------

NETLIST = """
.subckt howl_dac_cell vdd vss gline ctl out dump dummy units=1
XMS1 cell gline vss vss sky130_fd_pr__nfet_01v8 w=1 l=6 mult={units} m={units}
XMON out ctl cell vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends howl_dac_cell
.subckt howl_dac vdd vss vbp sgn m6 m5 m4 m3 m2 m1 m0 half outp outn
XMRN gline gline vss vss sky130_fd_pr__nfet_01v8 w=1 l=6 mult=100 m=100
XB6 vdd vss gline m6 sum vdd sumd howl_dac_cell units=64
XB5 vdd vss gline m5 sum vdd sumd howl_dac_cell units=32
XB4 vdd vss gline m4 sum vdd sumd howl_dac_cell units=16
XB3 vdd vss gline m3 sum vdd sumd howl_dac_cell units=8
XB2 vdd vss gline m2 sum vdd sumd howl_dac_cell units=4
XB1 vdd vss gline m1 sum vdd sumd howl_dac_cell
+ units=2
XB0 vdd vss gline m0 sum vdd sumd howl_dac_cell units=1
XMHON sum half hc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 $ half cell switch
XMSP outp sgn sum vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends howl_dac
"""


def test_split_moves_every_cell_to_its_own_port():
    split = dac.split_dac(NETLIST)
    lines = split.splitlines()
    assert lines[0].split()[1] == "howl_dac_split"
    assert lines[0].split()[-8:] == [f"{line}_out" for line in dac.CODE_LINES]
    assert "XB6 vdd vss gline m6 m6_out vdd sumd howl_dac_cell units=64" in lines
    assert "XB1 vdd vss gline m1 m1_out vdd sumd howl_dac_cell units=2" in lines
    assert any(line.startswith("XMHON half_out half hc") for line in lines)
    # the sign switch and the reference stay as they are
    assert "XMSP outp sgn sum vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15" in lines
    assert any(line.startswith("XMRN gline gline") for line in lines)


def test_split_without_a_cell_on_sum_fails():
    with pytest.raises(MeasureError):
        dac.split_dac(NETLIST.replace("XB3 vdd vss gline m3 sum", "XB3 vdd vss gline m3 sum3"))


def test_split_without_the_dac_fails():
    with pytest.raises(MeasureError):
        dac.split_dac(NETLIST.replace(".subckt howl_dac vdd", ".subckt howl_trim vdd"))


# ----------------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------------

def test_split_currents_known_answer():
    bits, halves = dac.split_currents(table_text([(ideal_bits(), 0.6e-9)], [zero_copy()]))
    assert bits.shape == (1, 7)
    assert bits[0] == pytest.approx(ideal_bits(), rel=1e-6)
    assert halves == pytest.approx([0.6e-9], rel=1e-6)


def test_zero_currents_known_answer():
    # +0 sinks 0.18 nA more on outp; -0 the same more on outn
    zeros = dac.zero_currents(table_text([(ideal_bits(), 0.6e-9)], [zero_copy(0.36e-9)]))
    assert zeros[1] == pytest.approx([0.18e-9], rel=1e-6)
    assert zeros[0] == pytest.approx([-0.18e-9], rel=1e-6)


def test_currents_from_folder(tmp_path):
    (tmp_path / dac.TABLE).write_text(table_text([(ideal_bits(), 0.6e-9)] * 2,
                                                 [zero_copy()] * 3))
    bits, halves, zeros = dac.read_run(str(tmp_path))
    assert bits.shape == (2, 7)
    assert zeros[1].shape == (3,)


def test_folder_without_table_fails(tmp_path):
    with pytest.raises(MeasureError):
        dac.read_run(str(tmp_path))


def test_neither_folder_nor_table_fails(tmp_path):
    with pytest.raises(MeasureError):
        dac.read_run(str(tmp_path / "absent"))


def test_empty_table_fails():
    with pytest.raises(MeasureError):
        dac.read_run("\n")


@pytest.mark.parametrize("column", ["v.xs1.vb3#branch", "v.xs0.vbh#branch",
                                    "v.xz1.vn#branch"])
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
    assert figures["unit_sigma_pct"] == pytest.approx(0.0, abs=1e-4)
    assert figures["dnl_over_half_pct"] == 0.0
    assert figures["zero_step_lsb"] == pytest.approx(0.0, abs=1e-6)
    assert figures["dnl_over_limit"] == 0
    assert figures["monotonic_copies"] == 3


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_carry_worst_and_rms_in_both_orders(order):
    # bit 6 of 63.6 and of 64.1 units: carries of -0.4 and +0.1 LSB
    copies = [(ideal_bits(63.6), 0.5 * UNIT), (ideal_bits(), 0.5 * UNIT),
              (ideal_bits(64.1), 0.5 * UNIT)]
    figures = figures_of([copies[index] for index in order])
    assert figures["dnl_worst_lsb"] == pytest.approx(0.4, rel=1e-4)
    assert figures["dnl_carry_worst_lsb"] == pytest.approx(0.4, rel=1e-4)
    assert figures["dnl_rms_carry_lsb"] == pytest.approx(
        np.sqrt((0.4 ** 2 + 0.1 ** 2) / 3), rel=1e-4)
    assert figures["dnl_over_limit"] == 1
    assert figures["dnl_copies_over_half"] == 0


def test_unit_spread_and_carry_from_many_copies():
    # units of 2 % rms: the carry into 64 spreads by sqrt(130) x 2 %
    figures = figures_of(spread_copies(2000, 0.02))
    assert figures["unit_sigma_pct"] == pytest.approx(2.0, rel=0.04)
    assert figures["dnl_carry_sigma_lsb"] == pytest.approx(np.sqrt(130) * 0.02, rel=0.04)
    assert figures["dnl_rms_carry_lsb"] == pytest.approx(np.sqrt(130) * 0.02, rel=0.06)
    assert figures["dnl_carry_3sigma_lsb"] == pytest.approx(3 * np.sqrt(130) * 0.02, rel=0.05)


def test_share_over_half_an_lsb_from_the_unit_spread():
    # carry into 64 at 0.228 LSB rms: 2.85 % beyond 0.5 LSB, the carry into
    # 32 adds at most 0.21 % and the lower ones almost nothing
    figures = figures_of(spread_copies(2000, 0.02))
    assert 2.6 < figures["dnl_over_half_pct"] < 3.3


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


def test_short_bit_is_not_monotonic():
    figures = figures_of([(ideal_bits(), 0.5 * UNIT), (ideal_bits(62.5), 0.5 * UNIT),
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
        dac.dac_figures(np.zeros((0, 7)), np.zeros(0), {1: np.zeros(0), 0: np.zeros(0)})
