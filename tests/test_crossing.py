import pytest

from divsar import trimcode
from divsar.crossing import judge, window


def test_clean_crossing():
    codes = list(range(-7, 9))
    decisions = [1] * 8 + [0] * 8
    assert judge(codes, decisions) == (1, 0)


def test_one_code_out_of_place_counts_once():
    codes = list(range(-7, 9))
    decisions = [1] * 8 + [0] * 8
    decisions[3] = 0
    assert judge(codes, decisions) == (1, 1)


def test_inverted_sign_reads_the_wrong_way():
    codes = list(range(-7, 9))
    _, wrong = judge(codes, [0] * 8 + [1] * 8)
    assert wrong >= 8


def test_no_crossing_counts_a_wrong_code():
    assert judge(list(range(16)), [1] * 16)[1] >= 1
    assert judge(list(range(16)), [0] * 16)[1] >= 1


def test_missing_or_garbled_decisions_fail():
    with pytest.raises(ValueError):
        judge(list(range(16)), [1] * 15)
    with pytest.raises(ValueError):
        judge(list(range(4)), [1, None, 0, 0])


def test_window_stays_inside_the_code():
    assert window(1) == list(range(-7, 9))
    assert window(trimcode.CODE_MAX)[-1] == trimcode.CODE_MAX
    assert window(trimcode.CODE_MIN)[0] == trimcode.CODE_MIN
    assert len(window(trimcode.CODE_MIN)) == 16
