import random

import klayout.db as db
import pytest

from inulay import route
from inulay.devices import new_layout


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


def _routed(kit, seed):
    nets = _random_nets(seed)
    result = route.Router((0, 0, 24, 24)).route(nets)
    layout = new_layout()
    cell = layout.create_cell("top")
    layers = Layers(layout, kit)
    route.draw(cell, layers, result, [t for net in nets for t in net.terminals])
    return layout, cell, layers, result


def _region(cell, layers, name):
    return db.Region(cell.begin_shapes_rec(layers.index(name))).merged()


@pytest.mark.parametrize("seed", [1, 2, 3])
def test_spacing_width_and_area_hold_by_construction(kit, seed):
    layout, cell, layers, result = _routed(kit, seed)
    for metal in ("Metal2", "Metal3"):
        region = _region(cell, layers, metal)
        assert not region.is_empty()
        assert region.space_check(kit.nm("Mn.b")).count() == 0
        assert region.width_check(kit.nm("Mn.a")).count() == 0
        smallest = min(polygon.area() for polygon in region.each())
        assert smallest >= kit.rule("Mn.d") * 1e6


def test_spacing_is_exactly_at_the_rule(kit):
    """Nodes of different nets on one track sit exactly Mn.b apart, so 5 nm more must flag them."""
    nets = [route.Net("a", [route.Terminal("a", [(2, 2)]), route.Terminal("a", [(2, 8)])]),
            route.Net("b", [route.Terminal("b", [(2, 9)]), route.Terminal("b", [(2, 14)])])]
    result = route.Router((0, 0, 10, 16)).route(nets)
    layout = new_layout()
    cell = layout.create_cell("top")
    layers = Layers(layout, kit)
    route.draw(cell, layers, result, [t for net in nets for t in net.terminals])
    metal2 = _region(cell, layers, "Metal2")
    assert metal2.space_check(kit.nm("Mn.b")).count() == 0
    assert metal2.space_check(kit.nm("Mn.b") + 5).count() > 0


def test_via_enclosure(kit):
    layout, cell, layers, result = _routed(kit, 1)
    for via, metals in (("Via1", ("Metal1", "Metal2")), ("Via2", ("Metal2", "Metal3"))):
        vias = _region(cell, layers, via)
        assert not vias.is_empty()
        for metal in metals:
            assert (vias - _region(cell, layers, metal)).is_empty()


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
