import dataclasses
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from inulay.checks import latchup

REPOSITORY = Path(__file__).resolve().parents[1]


def draw(kit, path, n_plus, ties=((0.0, 1.0),), well=None, name="lu"):
    """N+ as (left, right) spans in um along x, 2 um tall, or as (left, bottom, right, top) boxes; p+ ties
    as spans, each with a contact, Metal1 and a VSS label; well as a box."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)

    def box(layer, left, bottom, right, top):
        cell.shapes(layout.layer(*kit.layer(layer))).insert(db.DBox(left, bottom, right, top))

    for shape in n_plus:
        box("Activ", *(shape if len(shape) == 4 else (shape[0], 0, shape[1], 2)))

    half = kit.rule("Cnt.a") / 2
    for left, right in ties:
        middle = (left + right) / 2
        box("Activ", left, 0, right, 2)
        box("pSD", left - 0.2, -0.2, right + 0.2, 2.2)
        box("Cont", middle - half, 1 - half, middle + half, 1 + half)
        for layer in ("Metal1", "Metal1.pin"):
            box(layer, left, 0.5, right, 1.5)
        cell.shapes(layout.layer(*kit.layer("Metal1.text"))).insert(db.DText("VSS", middle, 1))

    if well:
        box("NWell", *well)
    layout.write(str(path))
    return path


def write_cell(kit, folder, name, n_plus):
    """GDS and a one-port schematic of a cell with the tie at 0 to 1 um, for a run of the kit's deck."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.spice").write_text(f".subckt {name} VSS\n.ends\n")
    return draw(kit, folder / f"{name}.gds", n_plus, name=name)


def write_strip(kit, folder, far=35.0):
    return write_cell(kit, folder, "lu_strip", [(5.0, far)])


# N+ that the deck's LU.b flags: a strip wholly out of reach, and a box off the tie's corner
CONTROLS = {"lu_far": [(25.0, 35.0)], "lu_corner": [(15.5, 16.5, 16.0, 17.0)]}


@pytest.mark.parametrize("far, passed", [(21.0 - 0.02, True), (21.0 + 0.02, False)])
def test_just_inside_and_just_past_20_um(kit, tmp_path, far, passed):
    """N+ from 19 um to far um; the tie's edge is at 1 um, so the worst distance is far - 1."""
    gds = draw(kit, tmp_path / "lu.gds", [(19.0, far)])
    ok, line = latchup.check(gds, "lu", kit)
    assert ok is passed, line
    n_plus, ties, dbu = latchup._regions(gds, "lu", kit)
    assert latchup.worst_distance_um(n_plus, ties, kit.rule("LU.b"), dbu) == pytest.approx(far - 1.0, abs=0.011)


@pytest.mark.parametrize("boxes", [[(5.0, 6.0), (15.0, 16.0)], [(15.0, 16.0), (5.0, 6.0)]])
def test_worst_of_two_areas_in_both_orders(kit, tmp_path, boxes):
    ok, line = latchup.check(draw(kit, tmp_path / "lu.gds", boxes), "lu", kit)
    assert ok
    assert "worst 15.00 um" in line


def test_nearer_of_two_ties_counts(kit, tmp_path):
    gds = draw(kit, tmp_path / "lu.gds", [(30.0, 31.0)], ties=((0.0, 1.0), (40.0, 41.0)))
    ok, line = latchup.check(gds, "lu", kit)
    assert ok and "worst 10.00 um" in line


@pytest.mark.parametrize("far, passed", [(21.0 - 0.02, True), (35.0, False)])
def test_long_strip_is_judged_along_its_length(kit, tmp_path, far, passed):
    """The strip's near end is 4 um from the tie at any length, so the deck's whole-shape LU.b passes it."""
    gds = write_strip(kit, tmp_path, far)
    ok, line = latchup.check(gds, "lu_strip", kit)
    assert ok is passed, line
    assert f"worst {far - 1.0:.2f} um" in line


@pytest.mark.parametrize("side, passed", [(14.128, True), (14.156, False)])
def test_distance_off_a_corner_is_euclidean(kit, tmp_path, side, passed):
    """A 0.5 um N+ box off the tie's corner at (1, 2), its far corner side um away along both axes."""
    box = (1.0 + side - 0.5, 2.0 + side - 0.5, 1.0 + side, 2.0 + side)
    gds = draw(kit, tmp_path / "lu.gds", [box])
    ok, line = latchup.check(gds, "lu", kit)
    assert ok is passed, line
    n_plus, ties, dbu = latchup._regions(gds, "lu", kit)
    worst = latchup.worst_distance_um(n_plus, ties, kit.rule("LU.b"), dbu)
    assert worst == pytest.approx(side * 2 ** 0.5, abs=0.015)


@pytest.mark.parametrize("damage", ["gated", "blocked", "contactless"])
def test_p_plus_that_is_no_tie(kit, tmp_path, damage):
    layout = db.Layout()
    layout.read(str(draw(kit, tmp_path / "lu.gds", [(5.0, 6.0)])))
    cell = layout.cell("lu")
    if damage == "gated":
        cell.shapes(layout.layer(*kit.layer("GatPoly"))).insert(db.DBox(0.3, -0.2, 0.7, 2.2))
    elif damage == "blocked":
        cell.shapes(layout.layer(*kit.layer("PWell.block"))).insert(db.DBox(-1.0, -1.0, 2.0, 3.0))
    else:
        cell.shapes(layout.layer(*kit.layer("Cont"))).clear()
    layout.write(str(tmp_path / "damaged.gds"))
    ok, line = latchup.check(tmp_path / "damaged.gds", "lu", kit)
    assert not ok and "has none" in line


def test_n_plus_in_a_well_is_not_judged(kit, tmp_path):
    gds = draw(kit, tmp_path / "lu.gds", [(50.0, 51.0)], well=(49.0, -1.0, 52.0, 3.0))
    ok, line = latchup.check(gds, "lu", kit)
    assert ok and line.startswith("latchup: N/A lu")


def with_rule(kit, value):
    rules = {key: item for key, item in kit.rules.items() if key != "LU_b"}
    if value is not None:
        rules["LU_b"] = value
    return dataclasses.replace(kit, rules=rules)


@pytest.mark.parametrize("value, passed", [(15.0 + 0.02, True), (15.0 - 0.02, False)])
def test_limit_is_the_kit_rule(kit, tmp_path, value, passed):
    ok, line = latchup.check(draw(kit, tmp_path / "lu.gds", [(15.0, 16.0)]), "lu", with_rule(kit, value))
    assert ok is passed and line.endswith(f"limit {value:g} um"), line


@pytest.mark.parametrize("value, message", [(None, "not in"), ("twenty", "no numeric value")])
def test_missing_or_garbled_rule_fails(kit, tmp_path, value, message):
    ok, line = latchup.check(draw(kit, tmp_path / "lu.gds", [(5.0, 6.0)]), "lu", with_rule(kit, value))
    assert not ok and line.startswith("latchup: FAIL lu") and message in line, line


def run_cli(*arguments):
    return subprocess.run([sys.executable, "-m", "inulay.checks.latchup", *map(str, arguments)],
                          cwd=REPOSITORY, capture_output=True, text=True, timeout=60)


@pytest.mark.parametrize("damage", ["missing", "garbled", "other_cell", "no_arguments"])
def test_cli_fails_on_bad_input(kit, tmp_path, damage):
    gds = draw(kit, tmp_path / "lu.gds", [(5.0, 6.0)])
    arguments = [gds, "lu"]
    if damage == "missing":
        gds.unlink()
    elif damage == "garbled":
        gds.write_bytes(b"not a layout")
    elif damage == "other_cell":
        arguments = [gds, "elsewhere"]
    else:
        arguments = []
    completed = run_cli(*arguments)
    assert completed.returncode == 1
    assert completed.stdout.splitlines()[-1].startswith("latchup: FAIL")


def test_cli_passes_a_clean_cell(kit, tmp_path):
    completed = run_cli(draw(kit, tmp_path / "lu.gds", [(5.0, 6.0)]), "lu")
    assert completed.returncode == 0
    assert completed.stdout.strip() == "latchup: PASS lu: LU.b worst 5.00 um, limit 20 um"


if __name__ == "__main__":
    from inulay import kit as kit_module

    kit, folder = kit_module.load(), sys.argv[1] if len(sys.argv) > 1 else "build/lu_strip"
    print(write_strip(kit, folder))
    for name, n_plus in CONTROLS.items():
        print(write_cell(kit, folder, name, n_plus))
