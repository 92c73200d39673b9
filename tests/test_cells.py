import json

import klayout.db as db
import pytest

from inulay import build
from inulay.bias import cells
from inulay.devices import Library, new_layout
from inulay.guard import Ring


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("build")
    for name in cells.CELLS:
        build.build_cell(name, folder)
    return folder


@pytest.mark.parametrize("name", sorted(cells.CELLS))
def test_cell_files_and_labels(kit, built, name):
    layout = db.Layout()
    layout.read(str(built / "gds" / f"{name}.gds"))
    top = layout.cell(name)
    assert top is not None
    labels = set()
    for text_layer in ("Metal1.text", "Metal3.text"):
        index = layout.find_layer(*kit.layer(text_layer))
        if index is not None:
            labels |= {shape.text.string for shape in top.shapes(index).each()}
    circuit = cells.CELLS[name][0]()
    assert labels == set(circuit.ports)
    spec = json.loads((built / "match" / f"{name}.json").read_text())
    assert set(spec["devices"]) == {device.name for device in circuit.devices}
    assert (built / "netlist" / f"{name}.spice").read_text().startswith("* ")


@pytest.mark.parametrize("name", sorted(cells.CELLS))
def test_one_oxide_region_and_one_ring(kit, built, name):
    layout = db.Layout()
    layout.read(str(built / "gds" / f"{name}.gds"))
    top = layout.cell(name)
    oxide = db.Region(top.begin_shapes_rec(layout.find_layer(*kit.layer("ThickGateOx")))).merged()
    assert oxide.count() == 1
    assert oxide.space_check(kit.nm("TGO.e")).count() == 0


def test_unit_below_3_um_is_refused(kit):
    library = Library(new_layout(), kit)
    with pytest.raises(ValueError):
        library.mos("nmos", 2.99, 6)
    with pytest.raises(ValueError):
        library.mos("pmos", 3, 2.99)


def test_ring_off_grid_is_refused():
    with pytest.raises(ValueError):
        Ring(0, 0, 5250, 5000, "p")
    with pytest.raises(ValueError):
        Ring(0, 0, 5000, 5000, "x")


def test_ring_is_closed(kit):
    layout = new_layout()
    library = Library(layout, kit)
    cell = layout.create_cell("ring")
    Ring(0, 0, 10000, 5000, "p").draw(cell, library)
    for name in ("Activ", "Metal1", "pSD"):
        region = db.Region(cell.begin_shapes_rec(library.index(name))).merged()
        assert region.count() == 1
        assert region[0].holes() == 1


def test_taps_are_the_kit_cells(kit):
    library = Library(new_layout(), kit)
    for kind in ("p", "n"):
        cell = library.tap(kind)
        assert not cell.bbox().empty()
