import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
from merge_fingers import MergeError, merge_text, spice_number  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "scripts", "merge_fingers.py")


def netlist(*devices):
    return "\n".join([".subckt cell a b g vssa"] + list(devices) + ["Cw0 a vssa 1.5e-15", ".ends cell"]) + "\n"


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def parameters(words):
    return dict(word.split("=") for word in words[6:])


def test_spice_numbers_keep_their_scale():
    assert spice_number("0.475p") == pytest.approx(0.475e-12)
    assert spice_number("2.5u") == pytest.approx(2.5e-6)
    assert spice_number("0.60592m") == pytest.approx(0.60592e-3)
    assert spice_number("3e-9") == pytest.approx(3e-9)


def test_two_fingers_in_one_orientation_add_their_widths_and_junctions():
    text, before, after = merge_text(netlist(
        "X0 a g b vssa sg13_hv_nmos ad=1p pd=2u as=3p ps=4u w=2u l=0.5u pre_layout=0",
        "X1 a g b vssa sg13_hv_nmos ad=5p pd=6u as=7p ps=8u w=2u l=0.5u pre_layout=0"))
    assert (before, after) == (2, 1)
    [words] = devices(text)
    values = parameters(words)
    assert words[1:6] == ["a", "g", "b", "vssa", "sg13_hv_nmos"]
    assert values["ng"] == "2"
    assert float(values["w"]) == pytest.approx(4e-6)
    assert float(values["ad"]) == pytest.approx(6e-12)
    assert float(values["as"]) == pytest.approx(10e-12)
    assert float(values["pd"]) == pytest.approx(8e-6)
    assert float(values["ps"]) == pytest.approx(12e-6)
    assert values["l"] == "0.5u" and values["pre_layout"] == "0"


@pytest.mark.parametrize("order", [0, 1])
def test_a_swapped_finger_adds_its_source_to_the_drain_side(order):
    first = "X0 a g b vssa sg13_hv_nmos ad=1p pd=2u as=3p ps=4u w=2u l=0.5u"
    swapped = "X1 b g a vssa sg13_hv_nmos ad=5p pd=6u as=7p ps=8u w=2u l=0.5u"
    lines = [first, swapped] if order == 0 else [swapped, first]
    [words] = devices(merge_text(netlist(*lines))[0])
    values = parameters(words)
    # The merged drain is the first line's drain; the other line's junctions swap sides
    if words[1] == "a":
        assert float(values["ad"]) == pytest.approx(1e-12 + 7e-12)
        assert float(values["as"]) == pytest.approx(3e-12 + 5e-12)
        assert float(values["pd"]) == pytest.approx(2e-6 + 8e-6)
    else:
        assert words[1] == "b"
        assert float(values["ad"]) == pytest.approx(5e-12 + 3e-12)
        assert float(values["as"]) == pytest.approx(7e-12 + 1e-12)
        assert float(values["ps"]) == pytest.approx(8e-6 + 2e-6)


@pytest.mark.parametrize("other", [
    "X1 a b b vssa sg13_hv_nmos ad=1p pd=2u as=3p ps=4u w=2u l=0.5u",   # another gate
    "X1 a g b vssa sg13_hv_nmos ad=1p pd=2u as=3p ps=4u w=2u l=1u",     # another length
    "X1 a g b vssa sg13_hv_nmos ad=1p pd=2u as=3p ps=4u w=3u l=0.5u",   # another finger width
    "X1 a g b vdda sg13_hv_nmos ad=1p pd=2u as=3p ps=4u w=2u l=0.5u",   # another bulk
    "X1 a g b vssa sg13_hv_pmos ad=1p pd=2u as=3p ps=4u w=2u l=0.5u",   # another model
    "X1 a g vssa vssa sg13_hv_nmos ad=1p pd=2u as=3p ps=4u w=2u l=0.5u",  # another source
])
def test_fingers_of_different_devices_stay_apart(other):
    text, before, after = merge_text(netlist("X0 a g b vssa sg13_hv_nmos ad=1p pd=2u as=3p ps=4u w=2u l=0.5u", other))
    assert (before, after) == (2, 2)


def test_other_lines_are_kept_in_place():
    text, _, _ = merge_text(netlist("X0 a g b vssa sg13_hv_nmos ad=1p pd=2u as=3p ps=4u w=2u l=0.5u",
                                    "X1 a b cap_cmim l=10u w=10u"))
    assert "X1 a b cap_cmim l=10u w=10u" in text.splitlines()
    assert "Cw0 a vssa 1.5e-15" in text.splitlines()
    assert text.splitlines()[-1] == ".ends cell"


@pytest.mark.parametrize("text, message", [
    ("", "no kit transistor"),
    (".subckt cell a\nX0 a a a a sg13_hv_nmos ad=1p pd=2u as=3p ps=4u w=2u l=0.5u\n", "ends inside"),
    (".subckt cell a\nX0 a a a a sg13_hv_nmos ad=1p pd=2u w=2u l=0.5u\n.ends\n", "has no as, ps"),
    (".subckt cell a\nX0 a a a a sg13_hv_nmos ad=1p pd=2u as=3p ps=4u w=2u l=0.5u junk\n.ends\n", "not key=value"),
    (".subckt cell a\nX0 a a a a sg13_hv_nmos ad=1p pd=2u as=3x ps=4u w=2u l=0.5u\n.ends\n", "not a number"),
    (".ends\n", "no .subckt"),
])
def test_garbled_netlists_fail(text, message):
    with pytest.raises(MergeError, match=message):
        merge_text(text)


def test_missing_netlist_fails(tmp_path):
    result = subprocess.run([sys.executable, SCRIPT, str(tmp_path / "none.spice"), "--out", str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "merge_fingers" in result.stderr
    assert not (tmp_path / "out.spice").exists()


@pytest.mark.parametrize("lines", [
    ["X0 sum irst sum vdda sg13_hv_pmos ad=1.2p pd=7u as=0 ps=0 w=5u l=0.4u",
     "X1 sum irst sum vdda sg13_hv_pmos ad=2.4p pd=14u as=0 ps=0 w=5u l=0.4u"],
    ["X0 sum irst sum vdda sg13_hv_pmos ad=0 pd=0 as=3.6p ps=21u w=10u l=0.4u"],
])
def test_a_self_shorted_dummy_splits_its_junctions_evenly(lines):
    [words] = devices(merge_text(netlist(*lines))[0])
    values = parameters(words)
    assert words[1] == words[3] == "sum"
    assert float(values["ad"]) == pytest.approx(1.8e-12)
    assert float(values["as"]) == pytest.approx(1.8e-12)
    assert float(values["pd"]) == pytest.approx(10.5e-6)
    assert float(values["ps"]) == pytest.approx(10.5e-6)
