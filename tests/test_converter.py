import pathlib

import pytest

from divsar import converter


def corner():
    return converter.Corner("typ", 1.2, 0.8, 0.6, pathlib.Path("header.spice"), pathlib.Path("cells.spice"), pathlib.Path("."))


def test_skew_leaves_out_warm_up_and_zeroing():
    conversions = [converter.Conversion(refsel=bit) for bit in (3, 5, 7, 6)]
    conversions.append(converter.Conversion(refsel=6, zero=True))
    lines, names, saves = converter.skew_measures(corner(), conversions, warm_up=2)
    assert names == ["skew_2", "skew_3"]
    assert "trig v(xcore.clk7)" in lines.splitlines()[0]
    assert "td=56.05n" in lines.splitlines()[0]
    assert "xcore.clkr" in saves


def test_skew_reads_picoseconds():
    text = "skew_2              =  -1.809706e-09 targ=  4.3e-08 trig=  4.5e-08\nskew_3 = 4.826594e-13\n"
    assert converter.skews_ps(text, ["skew_2", "skew_3"]) == pytest.approx([-1809.706, 0.4826594])
