import pathlib

import pytest

from model import partition


def test_paper_row_and_column_delays():
    # equations 4 and 7 of the reference paper, Section C
    values = partition.PAPER
    assert partition.row_delay(values, 1) == pytest.approx(1.197e-12, rel=0.02, abs=0)
    assert partition.column_delay(values, 1) == pytest.approx(9.743e-12, rel=0.01, abs=0)


def test_paper_choice_is_four_columns():
    columns, rows, *_ = partition.best(partition.PAPER, partition.PAPER_BITS)
    assert (columns, rows) == (4, 8)


def test_row_delay_grows_with_the_square_of_the_columns():
    values = partition.PAPER
    assert partition.row_delay(values, 8) == pytest.approx(4 * partition.row_delay(values, 4), rel=1e-9, abs=0)


def test_column_delay_scales_with_swing_over_current():
    slow = partition.CellValues(100.0, 1e-15, 2e-15, 0.2, 20e-6)
    fast = partition.CellValues(100.0, 1e-15, 2e-15, 0.1, 40e-6)
    assert partition.column_delay(slow, 16) == pytest.approx(4 * partition.column_delay(fast, 16), rel=1e-9, abs=0)


def test_a_costly_wordline_pushes_the_choice_to_fewer_columns():
    heavy = partition.CellValues(1e4, partition.PAPER.row_capacitance, 19.486e-15, 0.5, 1e-3)
    columns, *_ = partition.best(heavy, 32)
    assert columns < 4


def test_kit_parameter_reader_fails_on_a_missing_name():
    with pytest.raises(ValueError):
        partition.model_parameter(".model m psp103va\n+ toxo = 2e-9\n", "m", "nosuch")


def test_kit_parameter_reader_takes_the_quoted_factor_value():
    text = ".model m psp103va type = +1\n+ toxo          =  '2.2404e-09*scale'  epsroxo = 3.9\n"
    assert partition.model_parameter(text, "m", "toxo") == pytest.approx(2.2404e-9, rel=1e-9, abs=0)


def test_spice_numbers():
    assert partition.spice_number("1.02p") == pytest.approx(1.02e-12)
    assert partition.spice_number("3u") == pytest.approx(3e-6)
    assert partition.spice_number("37.5") == pytest.approx(37.5)
    with pytest.raises(ValueError):
        partition.spice_number("3 u")


def test_missing_periphery_device_fails(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells/sense_amp.sp").write_text(".subckt sense_amp DL\n.ends\n")
    with pytest.raises(ValueError):
        partition.instance_line(tmp_path, "cells/sense_amp.sp", "Xpiso")


def test_periphery_gate_term_is_the_whole_gate():
    root = pathlib.Path(__file__).parent.parent
    total, terms = partition.periphery_capacitance(root)
    mos = partition.MOS_PARAMETERS.read_text()
    model = "sg13g2_lv_nmos_psp"
    oxide = partition.EPSILON_0 * partition.model_parameter(mos, model, "epsroxo") / partition.model_parameter(
        mos, model, "toxo")
    assert dict(terms)["Xnlatchb gate"] == pytest.approx(oxide * 2.4e-6 * 0.3e-6, rel=1e-6)
    assert total == pytest.approx(sum(value for _, value in terms))
    assert 20e-15 < total < 80e-15
