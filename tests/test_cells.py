import json

import klayout.db as db
import pytest

from inulay import build, cases, netlist
from inulay.bias import cells, nabias
from inulay.devices import Library, new_layout
from inulay.guard import Ring
from inulay.primitives import array


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("build")
    for name in cells.CELLS:
        build.build_cell(name, folder)
    return folder


def committed(name):
    size = nabias.sizing()
    core, mirror = nabias.subcells(size)
    m14, m15 = nabias.stacks(size)
    return {"nabias_ncore": core, "nabias_pmirror": mirror, "nabias_m14": m14, "nabias_m15": m15}[name]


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
    circuit = committed(name)
    assert labels == set(circuit.ports)
    spec = json.loads((built / "match" / f"{name}.json").read_text())
    assert set(spec["devices"]) == {device.name for device in circuit.devices}
    assert (built / "netlist" / f"{name}.spice").read_text().startswith("* ")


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


# tie rows (LU.a, LU.b)

def case(name):
    found, = [entry for entry in cases.read() if entry["name"] == name]
    circuit = cases.circuit(found)
    drawn = cases.layout(found, circuit)
    drawn.build(circuit.ports)
    return drawn


@pytest.mark.parametrize("name", ["pmirror_committed", "ncore_largest"])
def test_small_array_keeps_to_its_ring(name):
    drawn = case(name)
    assert drawn.tie_rows == []
    assert drawn.tie_distance(drawn.ring) <= drawn.tie_reach()


@pytest.mark.parametrize("name", ["pmirror_t5", "pmirror_largest", "n_tie_edge", "n_m15"])
def test_tall_array_gets_a_tie_row_between_all_rows(name):
    drawn = case(name)
    assert len(drawn.tie_rows) == len(drawn.rows) - 1
    assert drawn.tie_distance(drawn.ring) <= drawn.tie_reach()
    bottoms = [origins[0][1] for _, _, origins in drawn.rows]
    assert all(low < tie < high for low, tie, high in zip(bottoms, drawn.tie_rows, bottoms[1:]))


def test_tie_distance_finds_the_middle_row():
    """Three rows of 10 um between ties at 0 and 60 um: the middle row's centre is 30 um from both."""
    class Unit:
        w = 10000

    drawn = array.ArrayLayout.__new__(array.ArrayLayout)
    drawn.tie_rows = []
    ring = Ring(0, -1000, 10000, 61000, "p")
    ring.bottom += 1000 - array.ACTIV_HALF
    ring.top -= 1000 - array.ACTIV_HALF
    for order in ([5000, 25000, 45000], [45000, 25000, 5000]):
        drawn.rows = [(0, Unit, [(0, y)]) for y in order]
        assert drawn.tie_distance(ring) == 30000


# sizes on entry

@pytest.mark.parametrize("units, message", [(1, "out of range"), (10, "out of range"), (3, "odd"),
                                            (4.0, "not a whole number"), ("4", "not a whole number"),
                                            (True, "not a whole number")])
def test_unit_count_is_checked(units, message):
    for make in (lambda: cells.ncore_circuit(3, 6, 3, 6, units),
                 lambda: cells.pmirror_circuit(3, 6, 3, 6, units, 4)):
        with pytest.raises(netlist.SizeError, match=message) as caught:
            make()
        assert "units per branch" in str(caught.value) and "even" in str(caught.value)


@pytest.mark.parametrize("mr", [0, 9, 2.5, "4", None])
def test_mirror_ratio_is_checked(mr):
    with pytest.raises(netlist.SizeError, match="nabias_pmirror mirror ratio: mr .* from 1 to 8"):
        cells.pmirror_circuit(3, 6, 3, 6, 2, mr)


@pytest.mark.parametrize("w, l", [(2.995, 6), (10.005, 6), (3, 2.995), (3, 10.005), (3.333, 6),
                                  ("3", 6), (float("nan"), 6), (3, float("inf"))])
def test_unit_sizes_are_checked(kit, w, l):
    with pytest.raises(netlist.SizeError, match="nmos unit: [WL] .* from 3 to (10|30) on the 5 nm grid"):
        Library(new_layout(), kit).mos("nmos", w, l)


def test_unit_sizes_at_the_edges_are_taken(kit):
    library = Library(new_layout(), kit)
    for w, l in ((3, 3), (10, 10), (3.335, 9.995)):
        library.mos("pmos", w, l)
