import pytest

from divsar import datasheet, model


def test_level_lines_give_code_and_error():
    text = ("conversion 2 of run0: reference clock -0.0 ps from clk2\n"
            "level code   2: read   2, error +0 LSB, done 1, reference beside bit 2 read 0 (bit 0), refdone 1\n"
            "level code 238: read 239, error +1 LSB, done 1, reference beside bit 5 read 1 (bit 1), refdone 1\n"
            "level code 254: read 252, error -2 LSB, done 1, reference beside bit 7 read 1 (bit 1), refdone 1\n")
    assert datasheet.level_errors(text) == [(2, 0), (238, 1), (254, -2)]


def test_levels_log_without_levels_fails():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.level_errors("power_uw = 439\n")


def test_trim_curve_is_sorted_by_code():
    text = "code    1 threshold     1.802 mV\ncode   -1 threshold    -0.215 mV\ncode    0 threshold     0.785 mV\n"
    assert datasheet.trim_curve(text) == [(-1, -0.215), (0, 0.785), (1, 1.802)]


def test_short_trim_log_fails():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.trim_curve("code    0 threshold     0.785 mV\n")


def test_parameter_file_needs_every_comparator():
    lines = [f"threshold {c} -127 -1.0e-01" for c in range(model.COMPARATORS - 1)]
    with pytest.raises(datasheet.DatasheetError):
        datasheet.thresholds("\n".join(lines))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.thresholds("threshold 0 -127\n")


@pytest.mark.parametrize("order", [(0.5, -0.9), (-0.9, 0.5)])
def test_results_keep_the_largest_magnitude_per_corner(order):
    text = "row,where,value,unit,netlist\n" + "".join(
        f"decision_time,slow_cold,{value},ns,schematic\n" for value in order) + "decision_time,typ,0.66,ns,schematic\n"
    rows = datasheet.results(text)
    assert rows["decision_time"]["corners"] == {"slow_cold": -0.9, "typ": 0.66}


def test_rows_with_a_lower_bound_keep_the_smallest():
    text = "row,where,value,unit,netlist\n" + "".join(
        f"model_sndr,slow_hot,{value},dB,configured\n" for value in (47.9, 46.4, 48.1))
    assert datasheet.results(text, {"model_sndr"})["model_sndr"]["corners"] == {"slow_hot": 46.4}


def test_floor_rows_have_a_lower_bound_alone():
    text = """
[[spec]]
name = "delay_margin"
min = 1.3
[[spec]]
name = "reference_skew"
min = -30
max = 30
"""
    assert datasheet.floor_rows(text) == {"delay_margin"}


def test_sampled_rows_take_the_corner_before_the_comma():
    text = 'row,where,value,unit,netlist\noffset_sigma_trimmed,"typ, sigma of 30 samples",0.39,mV,configured\n'
    assert datasheet.results(text)["offset_sigma_trimmed"]["corners"] == {"typ": 0.39}


def test_garbled_value_fails():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.results("row,where,value,unit,netlist\npower,typ,n/a,uW,schematic\n")


def test_limits_read_both_bounds_and_stretch():
    text = ('[[spec]]\nname = "skew"\nmin = -30\nmax = 30\n\n'
            '[[spec]]\nname = "sndr"\nmin = 47\nstretch = true\n\n[[spec]]\nname = "raw"\n')
    assert datasheet.limits(text) == {"skew": "at most 30, at least -30", "sndr": "at least 47 (stretch)",
                                      "raw": "printed"}
