import random

import klayout.db as db
import pytest

from inulay import route
from inulay.devices import GRID, new_layout


class Layers:
    def __init__(self, layout, kit):
        self.layout = layout
        self.kit = kit

    def index(self, name):
        return self.layout.layer(*self.kit.layer(name))


def _random_nets(seed, size=24, nets=6, pins=3):
    """Pins of different nets never sit on neighbouring nodes of one column, as on our units."""
    generator = random.Random(seed)
    used = set()
    found = []
    for number in range(nets):
        terminals = []
        for _ in range(pins):
            while True:
                node = (generator.randrange(2, size - 2), generator.randrange(2, size - 2))
                if not {node, (node[0], node[1] - 1), (node[0], node[1] + 1)} & used:
                    break
            used.add(node)
            terminals.append(route.Terminal(f"n{number}", [node]))
        found.append(route.Net(f"n{number}", terminals))
    return found


def _drawn(kit, nets, bounds=(0, 0, 24, 24)):
    result = route.Router(bounds).route(nets)
    layout = new_layout()
    cell = layout.create_cell("top")
    layers = Layers(layout, kit)
    terminals = [terminal for net in nets for terminal in net.terminals]
    route.draw(cell, layers, result, terminals)
    # each pin's chosen node carries its net's name on Metal1
    for terminal in terminals:
        for i, j in result.chosen[id(terminal)]:
            cell.shapes(layers.index("Metal1.text")).insert(db.Text(terminal.net, db.Trans(i * GRID, j * GRID)))
    return layout, cell, layers, result


def _extracted_nets(layout, cell, layers):
    """Label names of every net extracted through Metal1, Via1, Metal2, Via2 and Metal3."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    stack = [l2n.make_layer(layers.index(name), name)
             for name in ("Metal1", "Via1", "Metal2", "Via2", "Metal3")]
    text = l2n.make_text_layer(layers.index("Metal1.text"), "text")
    for lower, upper in zip(stack, stack[1:]):
        l2n.connect(lower)
        l2n.connect(lower, upper)
    l2n.connect(stack[-1])
    l2n.connect(stack[0], text)
    l2n.extract_netlist()
    circuit = l2n.netlist().circuit_by_name("top")
    found = []
    for net in circuit.each_net():
        names = {label.string for label in l2n.shapes_of_net(net, text, True).each()}
        if names:
            found.append(names)
    return found


@pytest.mark.parametrize("seed", [1, 2, 3])
def test_every_net_connected_and_no_two_touching(kit, seed):
    nets = _random_nets(seed)
    layout, cell, layers, _ = _drawn(kit, nets)
    extracted = _extracted_nets(layout, cell, layers)
    assert all(len(names) == 1 for names in extracted), extracted
    assert sorted(name for names in extracted for name in names) == sorted(net.name for net in nets)


def test_extraction_sees_a_short_and_an_open(kit):
    """The extraction above must report two names on one net, and one name on two nets."""
    nets = _random_nets(1)
    layout, cell, layers, result = _drawn(kit, nets)
    first, second = nets[0].terminals[0], nets[1].terminals[0]
    (i0, j0), = result.chosen[id(first)]
    (i1, j1), = result.chosen[id(second)]
    shorted = cell.dup()
    shorted.shapes(layers.index("Metal1")).insert(db.Path([db.Point(i0 * GRID, j0 * GRID), db.Point(i1 * GRID, j0 * GRID),
                                                            db.Point(i1 * GRID, j1 * GRID)], 160))
    shorted.name = "top"
    cell.name = "old"
    assert any(len(names) > 1 for names in _extracted_nets(layout, shorted, layers))

    layout, cell, layers, result = _drawn(kit, nets)
    cell.clear(layers.index("Via1"))
    names = [name for found in _extracted_nets(layout, cell, layers) for name in found]
    assert len(names) > len(set(names))


@pytest.mark.parametrize("seed", [1, 2])
def test_tracks_and_vias_on_the_grid(kit, seed):
    layout, cell, layers, _ = _drawn(kit, _random_nets(seed))
    for name, axis in (("Metal2", 0), ("Metal3", 1)):
        boxes = [shape.box for shape in cell.shapes(layers.index(name)).each()]
        assert boxes
        for box in boxes:
            centre = (box.left + box.right, box.bottom + box.top)[axis]
            assert centre % (2 * GRID) == 0, (name, box)
    for name in ("Via1", "Via2"):
        for shape in cell.shapes(layers.index(name)).each():
            centre = shape.box.center()
            assert centre.x % GRID == 0 and centre.y % GRID == 0


def test_pin_between_two_others_in_its_column_fails():
    """Its Metal2 can't leave the node, and a Via2 there would leave a pad under the minimum area."""
    nets = [route.Net(name, [route.Terminal(name, [(5, j)]), route.Terminal(name, [(9, j)])])
            for name, j in (("a", 4), ("b", 5), ("c", 6))]
    with pytest.raises(route.RouteError):
        route.Router((0, 0, 12, 12)).route(nets)


def test_walled_in_pin_fails():
    wall = [route.Terminal("w", [(x, 5)]) for x in range(0, 11)]
    nets = [route.Net("w", wall),
            route.Net("a", [route.Terminal("a", [(5, 2)]), route.Terminal("a", [(5, 8)])])]
    with pytest.raises(route.RouteError):
        route.Router((0, 0, 10, 10)).route(nets)


def test_lone_terminal_fails():
    with pytest.raises(route.RouteError):
        route.Router((0, 0, 10, 10)).route([route.Net("a", [route.Terminal("a", [(1, 1)])])])


def _two_pins(name, first, second, layer=route.PIN):
    return route.Net(name, [route.Terminal(name, [first], layer=layer), route.Terminal(name, [second], layer=layer)])


def test_blocked_nodes_of_another_net_are_avoided_and_left_out():
    wall = {(i, 5, level): "other" for i in range(0, 9) for level in (route.METAL2, route.METAL3)}
    result = route.Router((0, 0, 10, 10), blocked=wall).route([_two_pins("a", (4, 2), (4, 8))])
    path = [state for state, name in result.occupied.items() if name == "a"]
    assert path and not set(path) & set(wall)
    assert max(i for i, _, _ in path) >= 9
    assert "other" not in result.occupied.values()


def test_a_path_through_blocked_nodes_of_its_own_net_is_drawn():
    # the net's own wire already runs along row 5; the result must hold the nodes the path shares with it
    own = {(i, 5, route.METAL3): "a" for i in range(0, 11)}
    result = route.Router((0, 0, 10, 10), blocked=own).route([_two_pins("a", (2, 5), (8, 5), layer=route.METAL3)])
    shared = [state for state in result.occupied if state in own]
    assert shared
    assert len(shared) < len(own)


def test_a_port_reached_along_its_row_keeps_that_row_from_other_nets():
    # Metal3 is open on row 5 alone, so net b can join its pins only along the port's row
    walls = {(i, j, route.METAL3): "x" for i in range(0, 11) for j in range(0, 11) if j != 5}

    def nets(reach):
        port = route.Terminal("a", [(8, 5)], layer=route.METAL3, reach=reach)
        return [route.Net("a", [port, route.Terminal("a", [(9, 1)])]),
                route.Net("b", [route.Terminal("b", [(1, 2)]), route.Terminal("b", [(5, 8)])])]

    with pytest.raises(route.RouteError, match="net b"):
        route.Router((0, 0, 10, 10), blocked=walls).route(nets(route.ALONG))
    result = route.Router((0, 0, 10, 10), blocked=walls).route(nets(route.OPEN))
    assert (2, 5, route.METAL3) in result.occupied


def test_a_port_reached_along_its_row_takes_no_via2():
    port = route.Terminal("a", [(4, 5)], layer=route.METAL3)
    result = route.Router((0, 0, 10, 10)).route([route.Net("a", [port, route.Terminal("a", [(4, 1)])])])
    assert (4, 5) not in result.via2
    assert {(3, 5, route.METAL3), (5, 5, route.METAL3)} & set(result.occupied)


def test_a_port_reached_from_below_gets_a_via2_and_clear_metal3_around_it():
    pad = route.Terminal("a", [(5, 5)], layer=route.METAL3, reach=route.FROM_BELOW)
    nets = [route.Net("a", [pad, route.Terminal("a", [(1, 5)])]),
            route.Net("b", [route.Terminal("b", [(2, 2)]), route.Terminal("b", [(8, 8)])])]
    result = route.Router((0, 0, 10, 10)).route(nets)
    assert (5, 5) in result.via2
    around = {(5 + di, 5 + dj, route.METAL3) for di in (-1, 0, 1) for dj in (-1, 0, 1)} - {(5, 5, route.METAL3)}
    assert not around & set(result.occupied)


def test_a_port_reached_from_below_whose_way_down_is_taken_fails():
    pad = route.Terminal("a", [(5, 5)], layer=route.METAL3, reach=route.FROM_BELOW)
    taken = {(5, 5, route.METAL2): "x"}
    with pytest.raises(route.RouteError):
        route.Router((0, 0, 10, 10), blocked=taken).route([route.Net("a", [pad, route.Terminal("a", [(1, 1)])])])


def test_two_terminals_beside_one_pad_are_refused():
    pad = route.Terminal("a", [(5, 5)], layer=route.METAL3, reach=route.FROM_BELOW, name="pad")
    beside = route.Terminal("b", [(6, 6)], layer=route.METAL3, reach=route.OPEN)
    nets = [route.Net("a", [pad, route.Terminal("a", [(1, 1)])]),
            route.Net("b", [beside, route.Terminal("b", [(9, 1)])])]
    with pytest.raises(route.RouteError, match="pad: another Metal3 terminal sits beside its pad"):
        route.Router((0, 0, 10, 10)).route(nets)


def test_an_open_port_takes_a_via2_where_its_row_is_taken():
    # both Metal3 neighbours of the port are taken, so only a Via2 at the port reaches it
    taken = {(3, 5, route.METAL3): "x", (5, 5, route.METAL3): "x", (4, 5, route.METAL3): "a"}

    def nets(reach):
        return [route.Net("a", [route.Terminal("a", [(4, 5)], layer=route.METAL3, reach=reach),
                                route.Terminal("a", [(4, 1)])])]

    with pytest.raises(route.RouteError):
        route.Router((0, 0, 10, 10), blocked=taken).route(nets(route.ALONG))
    result = route.Router((0, 0, 10, 10), blocked=taken).route(nets(route.OPEN))
    assert (4, 5) in result.via2


@pytest.mark.parametrize("reach", ["below", None])
def test_an_unknown_reach_is_refused(reach):
    with pytest.raises(ValueError, match="reach"):
        route.Terminal("a", [(1, 1)], layer=route.METAL3, reach=reach)
