import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
import model_ablation  # noqa: E402
import ts_model  # noqa: E402

CASE = ROOT / "tests/cases/model_logic_high.params"


def rows_with_unary_charge(on, off):
    """The high-range case with every charge zero but one differential charge per unary move."""
    rows = model_ablation.read_params(CASE)
    lsb_charge = next(value for name, index, value in rows if (name, index) == ("i_cell", 0)) * ts_model.UPDATE_S
    for row in rows:
        if row[0].startswith("q_") or row[0].startswith("cal_") and row[0] != "cal_setting":
            row[2] = 0.0
        if row[1] >= ts_model.BINARY and row[0] in ("q_on_p1", "q_off_p1"):
            row[2] = (on if row[0] == "q_on_p1" else off) * lsb_charge
    return rows


def test_even_part_is_the_sum_of_turn_on_and_turn_off():
    found = model_ablation.even_charges(rows_with_unary_charge(0.5, -0.8))
    assert found[ts_model.BINARY][1:] == pytest.approx((0.5, -0.8, -0.3))
    assert found[0][1:] == pytest.approx((0.0, 0.0, 0.0))
    swapped = model_ablation.even_charges(rows_with_unary_charge(-0.8, 0.5))
    assert swapped[ts_model.BINARY][3] == pytest.approx(-0.3)


def test_a_timing_shift_makes_no_second_harmonic_and_an_even_charge_does(tmp_path):
    odd = tmp_path / "odd.params"
    model_ablation.write_params(rows_with_unary_charge(0.5, -0.5), odd)
    even = tmp_path / "even.params"
    model_ablation.write_params(rows_with_unary_charge(0.5, -0.8), even)
    hd2_odd = model_ablation.tone_figures(odd, tmp_path, True, "odd")[1]
    hd2_even = model_ablation.tone_figures(even, tmp_path, True, "even")[1]
    assert hd2_odd < -85
    assert -75 < hd2_even < -60


def test_garbled_or_missing_parameters_fail(tmp_path):
    garbled = tmp_path / "garbled.params"
    garbled.write_text(CASE.read_text().replace("i_cell 3 ", "i_cell three "))
    with pytest.raises(ts_model.BlockError, match="line"):
        model_ablation.read_params(garbled)
    with pytest.raises(ts_model.BlockError, match="cannot read"):
        model_ablation.read_params(tmp_path / "missing.params")
    assert model_ablation.main([str(garbled), "--range-ma", "2", "--out", str(tmp_path / "out")]) == 1
