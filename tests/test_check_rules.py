import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "check_rules.py"
PYTHON = os.environ.get("PYTHON_EXE") or sys.executable
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"

ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
TOPMETAL2 = (134, 0)

LAYERS = ("metal1", "metal2", "metal3", "metal4", "metal5", "topmetal2")
FIGURES = ["lub_max_um", "lub_violations", *(f"{layer}_wide_space_violations" for layer in LAYERS),
           "wide_space_violations", "wide_space_min_margin_um"]


# layout and run helpers

def write_gds(path, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("fb_core")
    for layer, boxes in shapes.items():
        index = layout.layer(*layer)
        for box in boxes:
            cell.shapes(index).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def run(*arguments):
    return subprocess.run([PYTHON, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True, timeout=120)


def figures(path, *arguments):
    result = run(path, *arguments)
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    assert list(values) == FIGURES
    return values


def tie(x0, y0, x1, y1):
    return {ACTIV: [(x0, y0, x1, y1)], PSD: [(x0, y0, x1, y1)]}


def merge(*groups):
    shapes = {}
    for group in groups:
        for layer, boxes in group.items():
            shapes.setdefault(layer, []).extend(boxes)
    return shapes


def moved(shapes, dx, dy):
    return {layer: [(x0 + dx, y0 + dy, x1 + dx, y1 + dy) for x0, y0, x1, y1 in boxes]
            for layer, boxes in shapes.items()}


def pair(layer, width, length, gap, offset=0.0):
    return {layer: [(0, 0, length, width), (offset, width + gap, offset + length, 2 * width + gap)]}


# LU.b

def test_stripe_just_inside_the_tie_distance(tmp_path):
    shapes = merge(tie(0, 0, 2, 10), {ACTIV: [(4, 4, 21, 6)]})
    result = figures(write_gds(tmp_path / "core.gds", shapes))
    assert result["lub_max_um"] == pytest.approx(19.0, abs=0.01)
    assert result["lub_violations"] == 0


@pytest.mark.parametrize("nplus, ties", [
    ((3, 4, 22.5, 6), (0, 0, 2, 10)),
    ((4, 0, 14.3, 18.4), (0, 0, 2, 2)),
], ids=["long_stripe", "diagonal_corner"])
def test_far_end_beyond_the_tie_distance(tmp_path, nplus, ties):
    # both areas come within 2 um of the tie, only their far end is 20.5 um away
    shapes = merge(tie(*ties), {ACTIV: [nplus]})
    result = figures(write_gds(tmp_path / "core.gds", shapes))
    assert result["lub_max_um"] == pytest.approx(20.5, abs=0.01)
    assert result["lub_violations"] == 1


def test_nplus_inside_nwell_is_ignored(tmp_path):
    shapes = merge(tie(0, 0, 2, 10), {ACTIV: [(4, 4, 21, 6), (80, 0, 90, 10)], NWELL: [(78, -2, 92, 12)]})
    result = figures(write_gds(tmp_path / "core.gds", shapes))
    assert result["lub_max_um"] == pytest.approx(19.0, abs=0.01)
    assert result["lub_violations"] == 0


def test_p_active_inside_nwell_is_no_tie(tmp_path):
    shapes = merge(tie(0, 0, 2, 10), {ACTIV: [(3, 4, 22.5, 6)]},
                   tie(24, 4, 26, 6), {NWELL: [(23, 2, 27, 8)]})
    result = figures(write_gds(tmp_path / "core.gds", shapes))
    assert result["lub_max_um"] == pytest.approx(20.5, abs=0.01)
    assert result["lub_violations"] == 1


def test_active_under_psd_or_nsd_block_is_no_nplus(tmp_path):
    shapes = merge(tie(0, 0, 2, 10), {ACTIV: [(4, 4, 21, 6), (60, 0, 70, 10)], NSD_BLOCK: [(60, 0, 70, 10)]},
                   tie(120, 0, 130, 10))
    result = figures(write_gds(tmp_path / "core.gds", shapes))
    assert result["lub_max_um"] == pytest.approx(19.0, abs=0.01)


def test_every_nplus_region_is_counted(tmp_path):
    shapes = merge(tie(0, 0, 2, 10), {ACTIV: [(3, 4, 22.5, 6), (-30, 0, -25, 10), (4, 8, 10, 9)]})
    result = figures(write_gds(tmp_path / "core.gds", shapes))
    assert result["lub_max_um"] == pytest.approx(30.0, abs=0.01)
    assert result["lub_violations"] == 2


def test_nplus_in_a_subcell_is_found(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("fb_core")
    device = layout.create_cell("stripe")
    device.shapes(layout.layer(*ACTIV)).insert(db.DBox(0, 0, 19.5, 2))
    for layer in (ACTIV, PSD):
        top.shapes(layout.layer(*layer)).insert(db.DBox(0, 0, 2, 10))
    top.insert(db.DCellInstArray(device.cell_index(), db.DTrans(db.DVector(3, 4))))
    layout.write(str(tmp_path / "core.gds"))
    result = figures(tmp_path / "core.gds")
    assert result["lub_max_um"] == pytest.approx(20.5, abs=0.01)
    assert result["lub_violations"] == 1


@pytest.mark.skipif(not KIT_CELLS.is_file(), reason="kit device library not installed")
def test_kit_npn_counts_only_its_collector_strip(tmp_path):
    # The npn13G2 brings its own tie ring. Its collector strip is the only N+ area, and
    # its lower edge is 2.1 um from the ring, so the emitter and TRANS layers add nothing.
    layout = db.Layout()
    layout.read(str(KIT_CELLS))
    npn = layout.cell("npn13G2")
    top = layout.create_cell("fb_core")
    top.insert(db.CellInstArray(npn.cell_index(), db.Trans()))
    for cell in list(layout.top_cells()):
        if cell.cell_index() != top.cell_index():
            cell.prune_cell()
    layout.write(str(tmp_path / "npn.gds"))
    result = figures(tmp_path / "npn.gds")
    assert result["lub_max_um"] == pytest.approx(2.1, abs=0.01)
    assert result["lub_violations"] == 0


def test_nplus_without_any_tie_is_unbounded(tmp_path):
    result = figures(write_gds(tmp_path / "core.gds", {ACTIV: [(4, 4, 21, 6)]}))
    assert result["lub_max_um"] == float("inf")
    assert result["lub_violations"] == 1


def test_no_nplus_reports_zero(tmp_path):
    result = figures(write_gds(tmp_path / "core.gds", pair(METAL1, 0.5, 10, 0.3)))
    assert result["lub_max_um"] == 0
    assert result["lub_violations"] == 0


# wide-line spacing

def test_wide_lines_at_their_required_space(tmp_path):
    shapes = merge(pair(METAL1, 0.5, 10, 0.22),
                   moved(pair(METAL3, 0.5, 10, 0.24), 100, 0),
                   moved(pair(METAL2, 12, 20, 0.6), 0, 100),
                   pair(TOPMETAL2, 6, 60, 5.0))
    result = figures(write_gds(tmp_path / "core.gds", shapes))
    for layer in LAYERS:
        assert result[f"{layer}_wide_space_violations"] == 0
    assert result["wide_space_violations"] == 0
    assert result["wide_space_min_margin_um"] == pytest.approx(0.0, abs=0.001)


@pytest.mark.parametrize("name, layer, width, length, gap, margin", [
    ("metal1", METAL1, 0.5, 10, 0.21, -0.01),
    ("metal3", METAL3, 0.5, 10, 0.23, -0.01),
    ("metal2", METAL2, 12, 20, 0.55, -0.05),
    ("topmetal2", TOPMETAL2, 6, 60, 4.9, -0.1),
])
def test_wide_lines_too_close(tmp_path, name, layer, width, length, gap, margin):
    result = figures(write_gds(tmp_path / "core.gds", pair(layer, width, length, gap)))
    for other in LAYERS:
        assert result[f"{other}_wide_space_violations"] == (1 if other == name else 0)
    assert result["wide_space_violations"] == 1
    assert result["wide_space_min_margin_um"] == pytest.approx(margin, abs=0.001)


def test_metal1_space_is_enough_on_metal1_only(tmp_path):
    result = figures(write_gds(tmp_path / "core.gds", pair(METAL1, 0.5, 10, 0.23)))
    assert result["wide_space_violations"] == 0
    assert result["wide_space_min_margin_um"] == pytest.approx(0.01, abs=0.001)


@pytest.mark.parametrize("run", [0.9, 1.0])
def test_short_run_is_exempt(tmp_path, run):
    result = figures(write_gds(tmp_path / "core.gds", pair(METAL1, 0.5, 10, 0.21, offset=10 - run)))
    assert result["wide_space_violations"] == 0
    assert result["wide_space_min_margin_um"] == 1000


def test_run_just_over_the_limit_counts(tmp_path):
    result = figures(write_gds(tmp_path / "core.gds", pair(METAL1, 0.5, 10, 0.21, offset=8.9)))
    assert result["metal1_wide_space_violations"] == 1


def test_topmetal2_run_under_50um_is_exempt(tmp_path):
    result = figures(write_gds(tmp_path / "core.gds", pair(TOPMETAL2, 6, 40, 4.9)))
    assert result["wide_space_violations"] == 0


def test_line_of_exactly_the_width_is_not_wide(tmp_path):
    result = figures(write_gds(tmp_path / "core.gds", pair(METAL1, 0.3, 10, 0.21)))
    assert result["wide_space_violations"] == 0
    result = figures(write_gds(tmp_path / "wider.gds", pair(METAL1, 0.31, 10, 0.21)))
    assert result["metal1_wide_space_violations"] == 1


def test_narrow_line_beside_a_wide_one(tmp_path):
    shapes = {METAL1: [(0, 0, 10, 0.5), (0, 0.71, 10, 0.91)]}
    result = figures(write_gds(tmp_path / "core.gds", shapes))
    assert result["metal1_wide_space_violations"] == 1
    assert result["wide_space_min_margin_um"] == pytest.approx(-0.01, abs=0.001)


def test_narrow_line_between_two_wide_ones(tmp_path):
    # The wide lines are 0.58 um apart across the narrow one, which is under the 0.6 um
    # of M2.f, but only the two gaps beside the narrow line are violations.
    shapes = {METAL2: [(0, 0, 20, 12), (0, 12.19, 20, 12.39), (0, 12.58, 20, 24.58)]}
    result = figures(write_gds(tmp_path / "core.gds", shapes))
    assert result["metal2_wide_space_violations"] == 2
    assert result["wide_space_min_margin_um"] == pytest.approx(0.19 - 0.6, abs=0.001)


# inputs that must fail

def assert_fails(result):
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.strip()


def test_missing_file_fails(tmp_path):
    assert_fails(run(tmp_path / "absent.gds"))


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(bytes(range(256)) * 4)
    assert_fails(run(path))


def test_text_file_fails(tmp_path):
    path = tmp_path / "core.gds"
    path.write_text("fb_core layout goes here\n")
    assert_fails(run(path))


def test_truncated_gds_fails(tmp_path):
    whole = write_gds(tmp_path / "whole.gds", merge(tie(0, 0, 2, 10), {ACTIV: [(4, 4, 21, 6)]}))
    path = tmp_path / "cut.gds"
    path.write_bytes(whole.read_bytes()[:100])
    assert_fails(run(path))


def test_empty_layout_fails(tmp_path):
    assert_fails(run(write_gds(tmp_path / "empty.gds", {})))


def test_layout_without_cells_fails(tmp_path):
    layout = db.Layout()
    layout.write(str(tmp_path / "none.gds"))
    assert_fails(run(tmp_path / "none.gds"))


def two_top_cells(path):
    layout = db.Layout()
    layout.dbu = 0.001
    for name, offset in (("fb_core", 0), ("fb_spare", 100)):
        cell = layout.create_cell(name)
        for layer in (ACTIV, PSD):
            cell.shapes(layout.layer(*layer)).insert(db.DBox(offset, 0, offset + 2, 10))
        cell.shapes(layout.layer(*ACTIV)).insert(db.DBox(offset + 4, 4, offset + 21, 6))
    layout.write(str(path))
    return path


def test_two_top_cells_need_a_choice(tmp_path):
    assert_fails(run(two_top_cells(tmp_path / "two.gds")))


def test_chosen_top_cell_is_checked(tmp_path):
    result = figures(two_top_cells(tmp_path / "two.gds"), "--top", "fb_spare")
    assert result["lub_max_um"] == pytest.approx(19.0, abs=0.01)


def test_unknown_top_cell_fails(tmp_path):
    assert_fails(run(two_top_cells(tmp_path / "two.gds"), "--top", "nokit_core"))


# ports against a netlist

def labelled_gds(path, names):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("fb_core")
    tie_index = layout.layer(*ACTIV)
    cell.shapes(layout.layer(*PSD)).insert(db.DBox(0, 0, 1, 1))
    cell.shapes(tie_index).insert(db.DBox(0, 0, 1, 1))
    metal = layout.layer(*METAL2)
    for number, name in enumerate(names):
        cell.shapes(metal).insert(db.DText(name, db.DTrans(db.DVector(2.0 * number, 5.0))))
    layout.write(str(path))
    return path


def test_every_netlist_port_labelled(tmp_path):
    gds = labelled_gds(tmp_path / "ports.gds", ["VDDA", "VSS", "VREF"])
    netlist = tmp_path / "core.spice"
    netlist.write_text(".subckt other A B\n.ends\n.subckt fb_core VDDA VSS\n+ VREF\n.ends\n")
    result = run(gds, "--netlist", netlist)
    assert result.returncode == 0, result.stderr
    assert "labelled_ports = 3" in result.stdout


def test_a_port_without_label_fails(tmp_path):
    gds = labelled_gds(tmp_path / "ports.gds", ["VDDA", "VSS"])
    netlist = tmp_path / "core.spice"
    netlist.write_text(".subckt fb_core VDDA VSS VREF\n.ends\n")
    result = run(gds, "--netlist", netlist)
    assert result.returncode != 0
    assert "VREF" in result.stderr
    assert result.stdout == ""


def test_a_netlist_without_the_cell_fails(tmp_path):
    gds = labelled_gds(tmp_path / "ports.gds", ["VDDA"])
    netlist = tmp_path / "core.spice"
    netlist.write_text(".subckt fb_cascode VDDA\n.ends\n")
    assert run(gds, "--netlist", netlist).returncode != 0
    assert run(gds, "--netlist", tmp_path / "missing.spice").returncode != 0
