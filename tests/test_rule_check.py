"""Tests of the layout rule measurement."""

import importlib.util
import os
import re
import subprocess
import sys

import gdstk
import pytest

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "layout", "rule_check.py")
_spec = importlib.util.spec_from_file_location("rule_check", SCRIPT)
rule_check = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(rule_check)

# GDS layers from the kit's sg13g2.lyp, written out again so the script's table is checked
ACTIV = 1
CONT = 6
PSD = 14
NWELL = 31
METAL1 = 8
METAL2 = 10
METAL3 = 30
METAL4 = 50
TOPMETAL2 = 134
IND = 27

FIGURES = ["lu_b_violations", "m1_wide_space_violations", "mx_wide_space_violations",
           "mx_very_wide_space_violations", "tm2_wide_space_violations"]


def draw(tmp_path, rectangles, name="case"):
    """Write rectangles (layer, x1, y1, x2, y2 in um) into the one top cell of a GDS."""
    library = gdstk.Library()
    cell = library.new_cell("top")
    for layer, x1, y1, x2, y2 in rectangles:
        cell.add(gdstk.rectangle((x1, y1), (x2, y2), layer=layer))
    path = tmp_path / f"{name}.gds"
    library.write_gds(str(path))
    return path


def measure(path, capsys):
    assert rule_check.main([str(path)]) == 0
    output = capsys.readouterr().out
    print(output)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", output, re.M))
    assert sorted(figures) == sorted(FIGURES)
    return {name: int(value) for name, value in figures.items()}, output


def expect(figures, **counts):
    """Every figure not named must read zero, so a violation never lands on the wrong rule."""
    for name in FIGURES:
        assert figures[name] == counts.get(name, 0), name


def tie(x, y, contacted=True):
    """A 1 um substrate tie with its lower left corner at x, y."""
    shapes = [(ACTIV, x, y, x + 1, y + 1), (PSD, x - 0.1, y - 0.1, x + 1.1, y + 1.1)]
    if contacted:
        shapes.append((CONT, x + 0.42, y + 0.42, x + 0.58, y + 0.58))
    return shapes


def pair(layer, width, length, gap, other_width, other_length=None, x=0.0, y=0.0):
    """A wide line and a parallel line above it, gap apart, both starting at x."""
    other_length = length if other_length is None else other_length
    return [(layer, x, y, x + length, y + width),
            (layer, x, y + width + gap, x + other_length, y + width + gap + other_width)]


# LU.b

@pytest.mark.parametrize("far_side, violations", [(19.0, 0), (21.0, 1)])
def test_lu_b_tie_distance(tmp_path, capsys, far_side, violations):
    print(f"LU.b: N+ area whose far side lies {far_side} um from a substrate tie")
    path = draw(tmp_path, tie(-1.0, 0.0) + [(ACTIV, far_side - 1.0, 0.0, far_side, 1.0)])
    figures, _ = measure(path, capsys)
    expect(figures, lu_b_violations=violations)


def test_lu_b_reach_is_round(tmp_path, capsys):
    print("LU.b: N+ corner 21.2 um from a tie corner on the diagonal, inside a 20 um square")
    path = draw(tmp_path, tie(-1.0, -1.0) + [(ACTIV, 14.5, 14.5, 15.0, 15.0)])
    figures, _ = measure(path, capsys)
    expect(figures, lu_b_violations=1)


def test_lu_b_nwell_needs_no_tie(tmp_path, capsys):
    print("LU.b: N+ area inside NWell with no tie anywhere")
    path = draw(tmp_path, [(NWELL, 0.0, 0.0, 5.0, 5.0), (ACTIV, 1.0, 1.0, 4.0, 4.0)])
    figures, _ = measure(path, capsys)
    expect(figures)


def test_lu_b_bare_island_is_no_tie(tmp_path, capsys):
    print("LU.b: pSD Activ with no Cont 5 um from an N+ area")
    path = draw(tmp_path, tie(-1.0, 0.0, contacted=False) + [(ACTIV, 4.0, 0.0, 5.0, 1.0)])
    figures, output = measure(path, capsys)
    expect(figures, lu_b_violations=1)
    assert "Activ LU.b" in output


# Wide-line spacing

WIDE_CASES = [
    ("Metal2 0.5 um wide, 5 um run, 0.23 um space",
     pair(METAL2, 0.5, 5.0, 0.23, 0.2), {"mx_wide_space_violations": 1}),
    ("Metal2 0.5 um wide, 5 um run, 0.25 um space",
     pair(METAL2, 0.5, 5.0, 0.25, 0.2), {}),
    ("Metal2 0.5 um wide, 0.9 um run, 0.23 um space",
     pair(METAL2, 0.5, 5.0, 0.23, 0.2, other_length=0.9), {}),
    ("Metal2 both 11 um wide, 11 um run, 0.5 um space",
     pair(METAL2, 11.0, 11.0, 0.5, 11.0), {"mx_very_wide_space_violations": 1}),
    ("Metal2 both 11 um wide, 11 um run, 0.61 um space",
     pair(METAL2, 11.0, 11.0, 0.61, 11.0), {}),
    ("Metal1 0.5 um wide, 5 um run, 0.21 um space",
     pair(METAL1, 0.5, 5.0, 0.21, 0.2), {"m1_wide_space_violations": 1}),
    ("Metal1 0.5 um wide, 5 um run, 0.23 um space",
     pair(METAL1, 0.5, 5.0, 0.23, 0.2), {}),
    ("Metal1 both 11 um wide, 11 um run, 0.5 um space (M1.f)",
     pair(METAL1, 11.0, 11.0, 0.5, 11.0), {"m1_wide_space_violations": 1}),
    ("TopMetal2 6 um wide, 60 um run, 4.9 um space",
     pair(TOPMETAL2, 6.0, 60.0, 4.9, 2.0), {"tm2_wide_space_violations": 1}),
    ("TopMetal2 6 um wide, 60 um run, 5.1 um space",
     pair(TOPMETAL2, 6.0, 60.0, 5.1, 2.0), {}),
    ("TopMetal2 6 um wide, 60 um run, 4.9 um space inside IND",
     pair(TOPMETAL2, 6.0, 60.0, 4.9, 2.0) + [(IND, -1.0, -1.0, 61.0, 14.0)], {}),
    ("Metal4 0.5 um wide, 5 um run, 0.2 um space",
     pair(METAL4, 0.5, 5.0, 0.2, 0.2), {"mx_wide_space_violations": 1}),
]


@pytest.mark.parametrize("label, shapes, counts", WIDE_CASES, ids=[case[0] for case in WIDE_CASES])
def test_wide_spacing(tmp_path, capsys, label, shapes, counts):
    print(f"wide-line spacing: {label}")
    figures, _ = measure(draw(tmp_path, shapes), capsys)
    expect(figures, **counts)


def test_wide_spacing_reports_place(tmp_path, capsys):
    print("wide-line spacing: Metal4 violation printed with its layer, rule and box")
    figures, output = measure(draw(tmp_path, pair(METAL4, 0.5, 5.0, 0.2, 0.2, x=10.0, y=20.0)), capsys)
    expect(figures, mx_wide_space_violations=1)
    assert "Metal4 M4.e: space 0.200 um over a 5.000 um run, (10.000, 20.500) to (15.000, 20.700) um" in output


def test_two_violations_count_as_two(tmp_path, capsys):
    print("wide-line spacing: two separate Metal3 gaps of 0.23 um")
    shapes = pair(METAL3, 0.5, 5.0, 0.23, 0.2) + pair(METAL3, 0.5, 5.0, 0.23, 0.2, y=10.0)
    figures, _ = measure(draw(tmp_path, shapes), capsys)
    expect(figures, mx_wide_space_violations=2)


def test_gap_between_two_wide_lines_counts_once(tmp_path, capsys):
    print("wide-line spacing: two 0.5 um Metal2 lines 0.23 um apart, seen from both sides")
    figures, _ = measure(draw(tmp_path, pair(METAL2, 0.5, 5.0, 0.23, 0.5)), capsys)
    expect(figures, mx_wide_space_violations=1)


# Bad input

def run_script(*arguments):
    result = subprocess.run([sys.executable, SCRIPT, *arguments], capture_output=True, text=True)
    print(result.stdout + result.stderr)
    return result


def test_missing_file_fails(tmp_path):
    print("bad input: a file that does not exist")
    result = run_script(str(tmp_path / "missing.gds"))
    assert result.returncode != 0
    assert "does not exist" in result.stderr


def test_empty_file_fails(tmp_path):
    print("bad input: an empty file")
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    result = run_script(str(path))
    assert result.returncode != 0
    assert "is empty" in result.stderr


def test_garbled_file_fails(tmp_path):
    print("bad input: a GDS cut short, a GDS with scrambled records and a text file")
    data = draw(tmp_path, pair(METAL2, 0.5, 5.0, 0.25, 0.2)).read_bytes()
    cut = tmp_path / "cut.gds"
    cut.write_bytes(data[: len(data) // 2])

    # Scramble every fifth byte after the header, which keeps the file's GDS signature
    scrambled = bytearray(data)
    for position in range(60, len(scrambled), 5):
        scrambled[position] ^= 0x5A
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(bytes(scrambled))
    text = tmp_path / "text.gds"
    text.write_text("not a layout\n")
    for path in (cut, garbled, text):
        result = run_script(str(path))
        assert result.returncode != 0
        assert "rule_check: error" in result.stderr
        assert " = " not in result.stdout


def test_no_shapes_fails(tmp_path):
    print("bad input: a GDS whose one cell holds no shapes")
    path = draw(tmp_path, [])
    result = run_script(str(path))
    assert result.returncode != 0
    assert "no drawn shapes" in result.stderr


def test_two_top_cells_need_a_choice(tmp_path):
    print("bad input: two top cells, then one of them named with --cell")
    library = gdstk.Library()
    for name in ("first", "second"):
        library.new_cell(name).add(gdstk.rectangle((0, 0), (1, 1), layer=METAL1))
    path = tmp_path / "two.gds"
    library.write_gds(str(path))
    result = run_script(str(path))
    assert result.returncode != 0
    assert "2 top cells" in result.stderr
    assert run_script(str(path), "--cell", "second").returncode == 0


def test_netlist_must_define_the_cell(tmp_path):
    print("netlist: one that defines the top cell, one that defines another, and a missing one")
    path = draw(tmp_path, pair(METAL2, 0.5, 5.0, 0.25, 0.2))
    own = tmp_path / "own.spice"
    own.write_text("* extracted\n.subckt top a b\n.ends top\n")
    other = tmp_path / "other.spice"
    other.write_text("* extracted\n.subckt ramp_core a b\n.ends ramp_core\n")
    assert run_script(str(path), "--netlist", str(own)).returncode == 0
    result = run_script(str(path), "--netlist", str(other))
    assert result.returncode != 0
    assert "defines no subcircuit top" in result.stderr
    result = run_script(str(path), "--netlist", str(tmp_path / "missing.spice"))
    assert result.returncode != 0
    assert "does not exist" in result.stderr
