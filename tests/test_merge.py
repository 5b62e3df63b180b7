import pytest

from divsar import merge

HEAD = ".subckt cell A B C VSS\n"


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def parameters(fields):
    return {name: merge.number(value) for name, _, value in (field.partition("=") for field in fields if "=" in field)}


def test_parallel_fingers_become_one_device_with_their_total_area():
    text = HEAD + ("X1 A B A VSS sg13_lv_nmos ad=50f pd=0.7u as=4p ps=40u w=0.15u l=0.4u\n"
                   "X2 A B A VSS sg13_lv_nmos ad=100f pd=1.3u as=0 ps=0 w=0.15u l=0.4u\n"
                   "X3 A B A VSS sg13_lv_nmos ad=50f pd=0.7u as=2p ps=20u w=0.15u l=0.4u\n.ends\n")
    (device,) = devices(merge.merge(text))
    values = parameters(device)
    assert values["m"] == 3
    # X2 has no source area, so the kit computes all four of its values from w
    default_area = 0.15e-6 * 0.34e-6
    default_perimeter = 2 * (0.15e-6 + 0.34e-6)
    assert values["as"] * 3 == pytest.approx(6e-12 + default_area, rel=1e-5)
    assert values["ad"] * 3 == pytest.approx(100e-15 + default_area, rel=1e-5)
    assert values["ps"] * 3 == pytest.approx(60e-6 + default_perimeter, rel=1e-5)
    assert values["pd"] * 3 == pytest.approx(1.4e-6 + default_perimeter, rel=1e-5)


def test_reversed_device_gives_its_drain_area_to_the_source():
    text = HEAD + ("X1 A B C VSS sg13_lv_nmos ad=1p pd=1u as=3p ps=3u w=1u l=0.13u\n"
                   "X2 C B A VSS sg13_lv_nmos ad=5p pd=5u as=7p ps=7u w=1u l=0.13u\n.ends\n")
    (device,) = devices(merge.merge(text))
    assert device[1:4] == ["A", "B", "C"]
    values = parameters(device)
    assert values["ad"] == pytest.approx(4e-12)
    assert values["as"] == pytest.approx(4e-12)
    assert values["pd"] == pytest.approx(4e-6)
    assert values["ps"] == pytest.approx(4e-6)


@pytest.mark.parametrize("second", [
    "X2 A B C VSS sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=2u l=0.13u",   # other width
    "X2 A C B VSS sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=1u l=0.13u",   # other gate
    "X2 A B C VSS sg13_lv_pmos ad=1p pd=1u as=1p ps=1u w=1u l=0.13u",   # other model
    "X2 A B C VSS sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w='2*wp' l=0.13u",  # an expression
])
def test_devices_that_differ_stay_apart(second):
    text = HEAD + "X1 A B C VSS sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=1u l=0.13u\n" + second + "\n.ends\n"
    merged = devices(merge.merge(text))
    assert len(merged) == 2
    assert all("m=2" not in fields for fields in merged)


def test_capacitors_and_continuations_pass_through():
    text = HEAD + "C1 A VSS 1.5f\nX1 A B C VSS sg13_lv_nmos ad=1p pd=1u\n+ as=1p ps=1u w=1u l=0.13u\n.ends\n"
    merged = merge.merge(text)
    assert "C1 A VSS 1.5f" in merged
    (device,) = devices(merged)
    assert parameters(device)["w"] == pytest.approx(1e-6)


def test_groups_do_not_cross_subcircuits():
    line = "X1 A B C VSS sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=1u l=0.13u\n"
    text = HEAD + line + ".ends\n" + HEAD.replace("cell", "other") + line + ".ends\n"
    assert len(devices(merge.merge(text))) == 2


def test_device_without_width_fails():
    with pytest.raises(ValueError):
        merge.merge(HEAD + "X1 A B C VSS sg13_lv_nmos ad=1p pd=1u as=1p ps=1u l=0.13u\n.ends\n")


def test_garbled_number_is_refused():
    with pytest.raises(ValueError):
        merge.number("1.2.3u")
