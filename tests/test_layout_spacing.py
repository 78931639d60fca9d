# ======================================================================
# test_layout_spacing.py  wide-line spacing of the drawn cells
# ======================================================================
# The kit's rules M1.e, M1.f, Mn.e and Mn.f ask for more space beside a
# line wider than a threshold, over a parallel run longer than a length.
# The kit's KLayout deck checks them as a shielded separation between a
# metal and its own wide part, and on a pattern of two 0.4 um Metal1
# lines 0.2 um apart that form found no marker: where both lines are
# wide, each one's copy in the metal shields the pair. The same
# separation run unshielded finds the pair, so this test runs it that
# way on every drawn cell, with the values of the kit's rule table.
import json
import os
from pathlib import Path

import klayout.db as db
import pytest

ROOT   = Path(__file__).resolve().parent.parent
LAYOUT = ROOT / "build" / "layout"
CELLS  = ["trim_delay", "ls_dyn", "drv_pgate", "drv_ngate", "out_stage", "por_clamp", "anctri_channel"]
TABLE  = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" \
         / "drc" / "rule_decks" / "sg13g2_tech_default.json"

# metal: GDS layer, key of its rules in the kit's table
METALS = {"Metal1": (8, "M1"), "Metal2": (10, "Mn"), "Metal3": (30, "Mn"),
          "Metal4": (50, "Mn"), "Metal5": (67, "Mn")}


def rule_table():
    if not TABLE.is_file():
        raise FileNotFoundError(f"no rule table of the kit at {TABLE}")
    return json.loads(TABLE.read_text())["drc_rules"]


def rules(table):
    """(name, layer, space, width, run) in dbu of 1 nm, for .e and .f of Metal1 to Metal5."""
    found = []
    for metal, (layer, key) in METALS.items():
        label = f"M{metal[-1]}"
        for suffix in ("e", "f"):
            space = table[f"{key}_{suffix}"]
            width = table[f"{key}_{suffix}_w"]
            run   = table[f"{key}_{suffix}_cr"]
            found.append((f"{label}.{suffix}", layer,
                          round(float(space) * 1000), round(float(width) * 1000), round(float(run) * 1000)))
    return found


def wide_spacing(region, space, width, run):
    """Markers where a line of the region lies closer than space to a
    line wider than width, over a parallel run longer than run."""
    region = region.merged()
    half = width // 2
    wide = region.sized(-half).sized(half)
    pairs = region.separation_check(wide, space, False, db.Metrics.Euclidian, None, run + 1, None, False)
    return list(pairs.polygons(1).merged().each())


def lines(*boxes):
    region = db.Region()
    for box in boxes:
        region.insert(db.Box(*box))
    return region


# ---------------------------------------------------------------- known answers
# Metal1 values of the rule table: 0.22 um beside a line wider than
# 0.3 um over a run of more than 1.0 um.
M1E = (220, 300, 1000)


def test_two_wide_lines_too_close():
    assert len(wide_spacing(lines((0, 0, 400, 6000), (600, 0, 1000, 6000)), *M1E)) == 1


def test_two_wide_lines_at_the_rule():
    assert wide_spacing(lines((0, 0, 400, 6000), (620, 0, 1020, 6000)), *M1E) == []


def test_wide_beside_narrow_line():
    assert len(wide_spacing(lines((0, 0, 400, 6000), (600, 0, 800, 6000)), *M1E)) == 1


def test_lines_at_the_width_are_not_wide():
    assert wide_spacing(lines((0, 0, 300, 6000), (500, 0, 800, 6000)), *M1E) == []


def test_short_run_is_allowed():
    assert wide_spacing(lines((0, 0, 400, 1000), (600, 0, 1000, 1000)), *M1E) == []
    assert len(wide_spacing(lines((0, 0, 400, 1100), (600, 0, 1000, 1100)), *M1E)) == 1


def test_abutted_straps_merge():
    assert wide_spacing(lines((0, 0, 400, 6000), (400, 0, 800, 6000)), *M1E) == []


# ---------------------------------------------------------------- drawn cells
def test_rule_table_has_every_value():
    assert len(rules(rule_table())) == 10


@pytest.mark.parametrize("cell", CELLS)
def test_drawn_cell(cell):
    path = LAYOUT / f"{cell}.gds"
    assert path.is_file(), f"{path} is missing: run make layout"
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell(cell)
    assert top is not None, f"{path} has no cell {cell}"
    misses = []
    for name, layer, space, width, run in rules(rule_table()):
        index = layout.find_layer(layer, 0)
        if index is None:
            continue
        region = db.Region(top.begin_shapes_rec(index))
        for marker in wide_spacing(region, space, width, run):
            box = marker.bbox().to_dtype(layout.dbu)
            misses.append(f"{name} at ({box.center().x:g}, {box.center().y:g}), {box.width():g} x {box.height():g} um")
    assert misses == [], f"{cell}: " + "; ".join(misses)
