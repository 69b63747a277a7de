"""Merging of extracted MOS fingers."""

import os

import pytest

from layout.merge_devices import NetlistError, main, merge, parse_value

CASE = os.path.join(os.path.dirname(__file__), "cases", "merge_fingers.spice")


def devices(lines):
    table = {}
    for line in lines:
        fields = line.split()
        if fields and fields[0].startswith("X"):
            params = dict(item.split("=") for item in fields[6:] if "=" in item)
            table[fields[0]] = (fields[1:6], params)
    return table


@pytest.fixture(scope="module")
def merged():
    with open(CASE) as handle:
        return merge(handle.readlines(), CASE)


def test_counts(merged):
    _, counts = merged
    assert counts == {"mos": 10, "merged": 4, "dropped": 2}


def test_two_fingers(merged):
    nets, params = devices(merged[0])["X0"]
    assert nets == ["a", "b", "vss", "vss", "sg13_lv_nmos"]
    assert params["m"] == "2"
    assert params["w"] == "1u" and params["l"] == "0.13u"
    assert parse_value(params["as"]) * 2 == pytest.approx(0.53e-12)
    assert parse_value(params["ps"]) * 2 == pytest.approx(4.06e-6)


def test_four_fingers_with_drain_and_source_swapped(merged):
    table = devices(merged[0])
    assert "X4" not in table and "X6" not in table and "X8" not in table
    nets, params = table["X2"]
    assert nets == ["c", "b", "vdd", "vdd", "sg13_lv_pmos"]
    assert params["m"] == "4"
    # X4 is written vdd b c, so its ad (0.38p) belongs to the source side of X2
    assert parse_value(params["as"]) * 4 == pytest.approx(0.68e-12 + 3 * 0.38e-12)
    assert parse_value(params["ad"]) * 4 == pytest.approx(4 * 0.38e-12)
    assert parse_value(params["ps"]) * 4 == pytest.approx(4.68e-6 + 3 * 2.38e-6)


def test_shorted_dummies_dropped(merged):
    table = devices(merged[0])
    assert "X5" not in table and "X10" not in table
    assert "X1" in table  # its gate is on another net, so it is no dummy


def test_other_length_kept_apart(merged):
    nets, params = devices(merged[0])["X7"]
    assert params["l"] == "0.5u" and "m" not in params


def test_passives_kept_exactly(merged):
    with open(CASE) as handle:
        original = [line.rstrip("\n") for line in handle if line[0] in "RC" or "rppd" in line]
    for line in original:
        assert line in merged[0]


def test_missing_file_refused(tmp_path):
    assert main([str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("l=0.5u pre_layout=0\nX9", "pre_layout=0\nX9"),
    lambda text: text.replace("w=1u l=0.5u", "w=1x l=0.5u"),
    lambda text: text.replace(".ends merge_fingers\n", ""),
    lambda text: text.split("X0")[0],
    lambda text: text.replace("X9 a c vss rppd l=10u w=1u b=0", "X9 a c vss"),
    lambda text: text.replace("C1 a b 2.1e-16", "C1 a b 2.1q-16"),
])
def test_garbled_file_refused(tmp_path, garble):
    with open(CASE) as handle:
        text = garble(handle.read())
    with pytest.raises(NetlistError):
        merge(text.splitlines(keepends=True))
    path = tmp_path / "garbled.spice"
    path.write_text(text)
    assert main([str(path), str(tmp_path / "out.spice")]) == 1
