# ============================================================================
# test_merge_fingers.py : parallel fingers of an extracted netlist
# ============================================================================

import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).parent.parent
CASES = pathlib.Path(__file__).parent / "cases"
spec = importlib.util.spec_from_file_location("merge_fingers", ROOT / "layout" / "merge_fingers.py")
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)


def devices(path):
    found = {}
    for line in path.read_text().splitlines():
        if line.startswith("X") and "sg13_hv" in line:
            words = line.split()
            found[words[0]] = (words[1:5], dict(w.split("=") for w in words[6:]))
    return found


def merge_case(tmp_path, case):
    out = tmp_path / "out.spice"
    merge_fingers.main(CASES / case, out)
    return out


@pytest.fixture
def merged(tmp_path):
    return merge_case(tmp_path, "fingers.spice")


def test_three_fingers_become_one_device_of_summed_width(merged):
    nodes, params = devices(merged)["X0"]
    assert nodes == ["a", "g", "vs", "avss"]
    assert params["ng"] == "3"
    assert merge_fingers.number(params["w"]) == pytest.approx(15e-6)


def test_reversed_finger_adds_its_areas_to_the_right_side(merged):
    _, params = devices(merged)["X0"]
    assert merge_fingers.number(params["ad"]) == pytest.approx(6e-12)
    assert merge_fingers.number(params["as"]) == pytest.approx(9e-12)
    assert merge_fingers.number(params["pd"]) == pytest.approx(30e-6)
    assert merge_fingers.number(params["ps"]) == pytest.approx(36e-6)


def test_other_drain_or_length_stays_apart(merged):
    found = devices(merged)
    assert set(found) == {"X0", "X3", "X4"}
    assert found["X3"][1]["ng"] == "1" and found["X4"][1]["l"] == "4u"


def test_shorted_dummy_dropped_and_passives_kept(merged):
    text = merged.read_text()
    assert "X5 " not in text
    for line in ("X6 a b avss rppd l=0.155m w=2u b=0", "Cw0 a avss 1.5e-15",
                 "Cw1 a b 2e-16", "Rfloat0 net_1 0 1e15", ".ends pair"):
        assert line in text.splitlines()


def test_scale_suffixes():
    assert merge_fingers.number("0.15537m") == pytest.approx(1.5537e-4)
    assert merge_fingers.number("3.8n") == pytest.approx(3.8e-9)
    assert merge_fingers.number("2meg") == pytest.approx(2e6)
    assert merge_fingers.number("0") == 0


def test_garbled_mos_line_fails(tmp_path):
    bad = tmp_path / "bad.spice"
    bad.write_text("X0 a g vs sg13_hv_nmos w=5u l=2u\n")
    with pytest.raises(ValueError):
        merge_fingers.main(bad, tmp_path / "out.spice")
    bad.write_text("X0 a g vs avss sg13_hv_nmos w=5u\n")
    with pytest.raises(ValueError):
        merge_fingers.main(bad, tmp_path / "out.spice")


def test_netlist_without_devices_fails(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text(".subckt x a b\nCw0 a b 1e-15\n.ends x\n")
    with pytest.raises(ValueError):
        merge_fingers.main(empty, tmp_path / "out.spice")


def test_capacitor_leaf_is_copied(tmp_path):
    plates = tmp_path / "plates.spice"
    text = ".subckt x a b\nX0 a b cap_cmim w=57.7u l=57.7u\nCw0 a b 1e-15\n.ends x\n"
    plates.write_text(text)
    merge_fingers.main(plates, tmp_path / "out.spice")
    assert (tmp_path / "out.spice").read_text() == text


# ----------------------------------------------------------------------------
# Series rppd segments
# ----------------------------------------------------------------------------

def resistors(path):
    found = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("X") and "rppd" in words:
            found[words[0]] = (words[1], words[2], merge_fingers.number(words[5][2:]))
    return found


def capacitors(path):
    return {w[0]: (w[1], w[2], float(w[3])) for w in
            (line.split() for line in path.read_text().splitlines()) if w and w[0].startswith("Cw")}


@pytest.fixture
def joined(tmp_path):
    return merge_case(tmp_path, "segments.spice")


def test_three_segments_become_one_of_the_summed_length(joined):
    found = resistors(joined)
    assert found["X0"][:2] == ("top", "mid")
    assert found["X0"][2] == pytest.approx(100e-6)
    assert "X1" not in found and "X2" not in found


def test_other_width_port_or_device_node_keeps_segments_apart(joined):
    found = resistors(joined)
    assert {"X3", "X4", "X6", "X7"} <= set(found)


def test_inner_node_capacitor_shared_by_place(joined):
    caps = capacitors(joined)
    # n1 lies 10 of 100 um from top: 0.9 of its capacitor to top, 0.1 to mid
    assert caps["Cw0_0"] == ("top", "avss", pytest.approx(3.6e-15))
    assert caps["Cw0_1"] == ("mid", "avss", pytest.approx(0.4e-15))
    # n2 lies 40 um from top; its share to top itself is dropped
    assert caps["Cw1_0"] == ("mid", "top", pytest.approx(0.4e-15))
    assert caps["Cw2"] == ("n3", "avss", 2e-15)
    assert "Rfloat0 net_1 0 1e15" in joined.read_text().splitlines()


def test_rppd_line_without_length_fails(tmp_path):
    bad = tmp_path / "bad.spice"
    bad.write_text(".subckt x a b avss\nX0 a n avss rppd w=1u\nX1 n b avss rppd l=1u w=1u\n.ends x\n")
    with pytest.raises(ValueError):
        merge_fingers.main(bad, tmp_path / "out.spice")
