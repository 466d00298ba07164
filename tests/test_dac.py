# ----------------------------------------------------------------------------
# test_dac.py  Known-answer cases for the trim DAC mismatch figures
# ----------------------------------------------------------------------------

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))

import dac  # noqa: E402
from measure import MeasureError  # noqa: E402

UNIT = 1.2e-9
# both outputs also sink this, which the difference must cancel
COMMON = 0.07e-9


# ----------------------------------------------------------------------------
# Synthetic tables
# ----------------------------------------------------------------------------

def ideal_copy(bit6_units=64.0, zero_positive=0.0, zero_negative=0.0):
    """Weights of one copy in amps: binary bits of UNIT, bit 6 as given."""
    units = np.array([1, 2, 4, 8, 16, 32, bit6_units], dtype=float)
    return {
        1: {"zero": zero_positive, "bits": units * UNIT, "half": 0.5 * UNIT},
        0: {"zero": zero_negative, "bits": -units * UNIT, "half": -0.5 * UNIT},
    }


def table_text(copies, rows=None, drop=None, garble=None):
    """A table as the deck writes it: a scale column, config and both
    ammeters of every copy, one row a setting."""
    rows = dac.configurations() if rows is None else rows
    names = ["v-sweep", "config"]
    for index in range(len(copies)):
        names += [f"vp{index}#branch", f"vn{index}#branch"]
    lines = []
    for number, (sign, part) in enumerate(rows):
        values = [1.1, number]
        for copy in copies:
            side = copy[sign]
            if part == "zero":
                amps = side["zero"]
            elif part == "half":
                amps = side["zero"] + side["half"]
            else:
                amps = side["zero"] + side["bits"][part]
            # i(outn) - i(outp) is the setting's current
            into_p = -amps if sign else 0.0
            into_n = 0.0 if sign else amps
            values += [into_p - COMMON, into_n - COMMON]
        lines.append(" ".join(f"{value:.9e}" for value in values))
    if drop is not None:
        column = names.index(drop)
        names.pop(column)
        lines = [" ".join(line.split()[:column] + line.split()[column + 1:])
                 for line in lines]
    if garble is not None:
        lines[garble] = lines[garble].replace("e", "x", 3)
    return " ".join(names) + "\n" + "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------------

def test_weights_known_answer():
    weights = dac.dac_weights(table_text([ideal_copy(zero_positive=0.2e-9,
                                                     zero_negative=-0.1e-9)]))
    assert len(weights) == 1
    positive, negative = weights[0][1], weights[0][0]
    assert positive["zero"] == pytest.approx(0.2e-9, rel=1e-6)
    assert negative["zero"] == pytest.approx(-0.1e-9, rel=1e-6)
    assert positive["bits"][6] == pytest.approx(64 * UNIT, rel=1e-6)
    assert negative["bits"][0] == pytest.approx(-UNIT, rel=1e-6)
    assert negative["half"] == pytest.approx(-0.5 * UNIT, rel=1e-6)


def test_weights_from_folder(tmp_path):
    (tmp_path / dac.TABLE).write_text(table_text([ideal_copy(), ideal_copy()]))
    assert len(dac.dac_weights(str(tmp_path))) == 2


def test_folder_without_table_fails(tmp_path):
    with pytest.raises(MeasureError):
        dac.dac_weights(str(tmp_path))


def test_neither_folder_nor_table_fails(tmp_path):
    with pytest.raises(MeasureError):
        dac.dac_weights(str(tmp_path / "absent"))


def test_empty_table_fails():
    with pytest.raises(MeasureError):
        dac.dac_weights("\n")


def test_missing_ammeter_fails():
    with pytest.raises(MeasureError):
        dac.dac_weights(table_text([ideal_copy(), ideal_copy()], drop="vn1#branch"))


def test_missing_config_column_fails():
    with pytest.raises(MeasureError):
        dac.dac_weights(table_text([ideal_copy()], drop="config"))


def test_garbled_number_fails():
    with pytest.raises(MeasureError):
        dac.dac_weights(table_text([ideal_copy()], garble=4))


def test_missing_row_fails():
    with pytest.raises(MeasureError):
        dac.dac_weights(table_text([ideal_copy()], rows=dac.configurations()[:-1]))


def test_settings_out_of_order_fail():
    lines = table_text([ideal_copy()]).splitlines()
    first, second = lines[2].split(), lines[3].split()
    first[1], second[1] = second[1], first[1]
    lines[2], lines[3] = " ".join(first), " ".join(second)
    with pytest.raises(MeasureError):
        dac.dac_weights("\n".join(lines) + "\n")


def test_bits_flowing_the_wrong_way_fail():
    copy = ideal_copy()
    copy[0]["bits"] = -copy[0]["bits"]
    with pytest.raises(MeasureError):
        dac.dac_weights(table_text([copy]))


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def figures_of(copies):
    return dac.dac_figures(dac.dac_weights(table_text(copies)))


def test_ideal_copy():
    figures = figures_of([ideal_copy()])
    assert figures["unit_na"] == pytest.approx(1.2, rel=1e-6)
    assert figures["half_cell_lsb"] == pytest.approx(0.5, rel=1e-6)
    assert figures["dnl_worst_lsb"] == pytest.approx(0.0, abs=1e-6)
    assert figures["zero_step_lsb"] == pytest.approx(0.0, abs=1e-6)
    assert figures["dnl_over_limit"] == 0
    assert figures["monotonic_copies"] == 1


def test_carry_known_answer():
    # bit 6 of 63.5 units: the step into code 64 is half an LSB short
    figures = figures_of([ideal_copy(bit6_units=63.5)])
    assert figures["dnl_worst_lsb"] == pytest.approx(0.5, rel=1e-5)
    assert figures["dnl_carry_worst_lsb"] == pytest.approx(0.5, rel=1e-5)
    assert figures["dnl_rms_carry_lsb"] == pytest.approx(0.5, rel=1e-5)
    assert figures["dnl_over_limit"] == 1


def test_zero_step_known_answer():
    # +0 sinks 0.18 nA more than -0: 0.36 nA, 0.3 LSB, positive
    figures = figures_of([ideal_copy(zero_positive=0.18e-9, zero_negative=-0.18e-9)])
    assert figures["zero_step_lsb"] == pytest.approx(0.3, rel=1e-5)
    assert figures["zero_step_mean_lsb"] == pytest.approx(0.3, rel=1e-5)
    assert figures["zero_step_mean_na"] == pytest.approx(0.36, rel=1e-5)
    assert figures["monotonic_copies"] == 1


def test_zero_step_sign():
    figures = figures_of([ideal_copy(zero_positive=-0.18e-9, zero_negative=0.18e-9)])
    assert figures["zero_step_mean_na"] == pytest.approx(-0.36, rel=1e-5)
    assert figures["zero_step_lsb"] == pytest.approx(0.3, rel=1e-5)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_in_both_orders(order):
    copies = [ideal_copy(bit6_units=63.6, zero_positive=0.12e-9),
              ideal_copy(bit6_units=64.1, zero_positive=-0.6e-9)]
    figures = figures_of([copies[index] for index in order])
    assert figures["dnl_worst_lsb"] == pytest.approx(0.4, rel=1e-4)
    assert figures["dnl_rms_carry_lsb"] == pytest.approx(
        np.sqrt((0.4 ** 2 + 0.1 ** 2) / 2), rel=1e-4)
    assert figures["dnl_over_limit"] == 1
    assert figures["zero_step_lsb"] == pytest.approx(0.5, rel=1e-5)
    assert figures["zero_step_mean_lsb"] == pytest.approx(-0.2, rel=1e-4)


def test_short_bit_is_not_monotonic():
    figures = figures_of([ideal_copy(), ideal_copy(bit6_units=62.5)])
    assert figures["monotonic_copies"] == 1


def test_zero_step_below_code_minus_one_is_not_monotonic():
    figures = figures_of([ideal_copy(zero_positive=-1.5 * UNIT)])
    assert figures["monotonic_copies"] == 0


def test_no_copies_fail():
    with pytest.raises(MeasureError):
        dac.dac_figures([])
