"""Grid maze router (A*) on Metal2 (vertical) and Metal3 (horizontal) tracks, fed from Metal1 pads."""

import heapq
from dataclasses import dataclass, field

import klayout.db as db

from inulay.devices import GRID, HALF_PAD, VIA

PIN, METAL2, METAL3 = 0, 1, 2
# How a route may reach a Metal3 terminal:
#   ALONG       only along its row, for a port that is a lone wire end, whose row other nets keep off
#   FROM_BELOW  only through a Via2 at its centre, for a pad wider than a wire, with clear Metal3 around it
#   OPEN        either way, for metal already drawn (a placed cell's port)
ALONG, FROM_BELOW, OPEN = "along", "from_below", "open"
WIRE_HALF = 100
STEP_COST = 1
VIA1_COST = 1
VIA2_COST = 2
# Metal2 over another net's free pin candidate may take that pin's last way out, so it costs more.
PIN_PENALTY = 3
ATTEMPTS = 12


class RouteError(RuntimeError):
    pass


@dataclass
class Terminal:
    """Candidate nodes of one pin. joined: the nodes are one conductor already (a ring). reach: how a
    route may arrive at a Metal3 terminal."""

    net: str
    nodes: list
    layer: int = PIN
    joined: bool = False
    metal: dict = field(default_factory=dict)
    name: str = ""
    reach: str = ALONG

    def __post_init__(self):
        if self.reach not in (ALONG, FROM_BELOW, OPEN):
            raise ValueError(f"terminal {self.name or self.net}: reach {self.reach!r} is not one of "
                             f"{ALONG}, {FROM_BELOW}, {OPEN}")


@dataclass
class Net:
    name: str
    terminals: list


@dataclass
class Result:
    occupied: dict
    via1: dict
    via2: dict
    chosen: dict


class Router:
    """blocked: Metal2 and Metal3 nodes already taken, by net; the result holds those of them that a path
    runs through, so that its wires join the metal already there."""

    def __init__(self, bounds, blocked=None):
        self.i0, self.j0, self.i1, self.j1 = bounds
        self.blocked = dict(blocked or {})

    def _inside(self, i, j):
        return self.i0 <= i <= self.i1 and self.j0 <= j <= self.j1

    def route(self, nets):
        self.clear = self._clear_around([terminal for net in nets for terminal in net.terminals])
        order = sorted(nets, key=self._span)
        last_error = None
        for _ in range(ATTEMPTS):
            try:
                return self._route_all(order)
            except RouteError as error:
                last_error = error
                failed = error.args[1]
                order = [failed] + [net for net in order if net is not failed]
        raise RouteError(f"no route after {ATTEMPTS} attempts: {last_error.args[0]}", None)

    @staticmethod
    def _span(net):
        points = [node for terminal in net.terminals for node in terminal.nodes]
        xs = [p[0] for p in points]
        ys = [p[1] for p in points]
        return (max(xs) - min(xs)) + (max(ys) - min(ys))

    def _route_all(self, nets):
        occupied = dict(self.blocked)
        self.on_paths = set()
        via1 = {}
        via2 = {}
        chosen = {}
        ports = [terminal for net in nets for terminal in net.terminals if terminal.layer != PIN]
        port_nodes = {node for terminal in ports if terminal.reach == ALONG for node in terminal.nodes}
        # Metal3 along a port row is kept to each port and its two neighbours, so a port is never walled in.
        self.port_rows = {node[1] for node in port_nodes}
        self.port_access = {}
        for terminal in ports:
            if terminal.layer == METAL3 and terminal.reach == ALONG:
                for i, j in terminal.nodes:
                    self.port_access.setdefault(terminal.net, set()).update({(i - 1, j), (i, j), (i + 1, j)})
        occupied.update({state: None for state in self.clear})
        self.candidates = {}
        for net in nets:
            for terminal in net.terminals:
                if terminal.layer == PIN and not terminal.joined:
                    for node in terminal.nodes:
                        self.candidates.setdefault(node, set()).add(net.name)
        for net in nets:
            self._route_net(net, occupied, via1, via2, chosen, port_nodes)
        routed = {state: name for state, name in occupied.items()
                  if state not in self.clear and (state not in self.blocked or state in self.on_paths)}
        return Result(routed, via1, via2, chosen)

    @staticmethod
    def _clear_around(terminals):
        """Metal3 nodes around every FROM_BELOW terminal. They are open to no net, so that every wire keeps
        its space to the pad, and are left out of the result."""
        ports = [terminal for terminal in terminals if terminal.layer == METAL3]
        taken = {node for terminal in ports for node in terminal.nodes}
        clear = set()
        for terminal in ports:
            if terminal.reach != FROM_BELOW:
                continue
            for i, j in terminal.nodes:
                around = {(i + di, j + dj) for di in (-1, 0, 1) for dj in (-1, 0, 1)} - {(i, j)}
                if around & taken:
                    raise RouteError(f"terminal {terminal.name or terminal.net}: another Metal3 terminal sits "
                                     f"beside its pad at {sorted(around & taken)[0]}", None)
                clear |= {(*node, METAL3) for node in around}
        return clear

    def _route_net(self, net, occupied, via1, via2, chosen, port_nodes):
        terminals = list(net.terminals)
        if len(terminals) < 2:
            raise RouteError(f"net {net.name} has fewer than two terminals", net)
        terminals.sort(key=lambda terminal: (not terminal.joined, len(terminal.nodes)))
        first = terminals.pop(0)
        if first.joined:
            tree = {(node[0], node[1], first.layer) for node in first.nodes}
            chosen[id(first)] = list(first.nodes)
        else:
            tree = None
        while terminals:
            target = terminals.pop(0)
            sources = tree if tree is not None else {(n[0], n[1], first.layer) for n in first.nodes}
            path = self._search(net.name, sources, target, occupied, port_nodes)
            if path is None:
                raise RouteError(f"net {net.name} can't reach terminal {target.name or target.nodes[0]}", net)
            if tree is None:
                tree = set()
                start = path[0]
                chosen[id(first)] = [(start[0], start[1])]
            end = path[-1]
            chosen[id(target)] = list(target.nodes) if target.joined else [(end[0], end[1])]
            if target.joined:
                tree |= {(node[0], node[1], target.layer) for node in target.nodes}
            self._commit(net.name, path, tree, occupied, via1, via2)

    def _commit(self, name, path, tree, occupied, via1, via2):
        for previous, current in zip(path, path[1:]):
            layers = {previous[2], current[2]}
            if previous[:2] == current[:2]:
                if layers == {PIN, METAL2}:
                    via1[previous[:2]] = name
                elif layers == {METAL2, METAL3}:
                    via2[previous[:2]] = name
        for state in path:
            tree.add(state)
            if state[2] != PIN:
                occupied[state] = name
                self.on_paths.add(state)

    def _search(self, name, sources, target, occupied, port_nodes):
        goals = {(node[0], node[1], target.layer) for node in target.nodes}
        goals = {goal for goal in goals if occupied.get(goal, name) == name or goal[2] == PIN}
        if not goals:
            return None
        gi = [goal[0] for goal in goals]
        gj = [goal[1] for goal in goals]
        box = (min(gi), min(gj), max(gi), max(gj))
        # Via2 never lands on a pin or port node of this search: the lone pad there would break the
        # minimum metal area (Mn.d).
        no_via2 = set(port_nodes)
        no_via2 |= {state[:2] for state in sources | goals if state[2] == PIN}

        def estimate(state):
            i, j, _ = state
            di = max(box[0] - i, 0, i - box[2])
            dj = max(box[1] - j, 0, j - box[3])
            return (di + dj) * STEP_COST

        frontier = []
        came = {}
        cost = {}
        counter = 0
        for state in sorted(sources):
            cost[state] = 0
            came[state] = None
            heapq.heappush(frontier, (estimate(state), counter, state))
            counter += 1
        while frontier:
            _, _, state = heapq.heappop(frontier)
            if state in goals:
                path = [state]
                while came[path[-1]] is not None:
                    path.append(came[path[-1]])
                return path[::-1]
            for step, extra in self._moves(name, state, sources, goals, occupied, no_via2):
                value = cost[state] + extra
                if value < cost.get(step, 1 << 60):
                    cost[step] = value
                    came[step] = state
                    heapq.heappush(frontier, (value + estimate(step), counter, step))
                    counter += 1
        return None

    def _open(self, name, state):
        return state[1] not in self.port_rows or state[:2] in self.port_access.get(name, ())

    def _moves(self, name, state, sources, goals, occupied, no_via2):
        i, j, layer = state
        node = (i, j)
        if layer == PIN:
            up = (i, j, METAL2)
            if occupied.get(up, name) == name:
                yield up, VIA1_COST
            return
        if layer == METAL2:
            for dj in (-1, 1):
                step = (i, j + dj, METAL2)
                if self._inside(i, j + dj) and occupied.get(step, name) == name:
                    others = self.candidates.get((i, j + dj), set()) - {name}
                    yield step, STEP_COST + (PIN_PENALTY if others and step not in occupied else 0)
            down = (i, j, PIN)
            if down in goals or down in sources:
                yield down, VIA1_COST
            if node not in no_via2:
                up = (i, j, METAL3)
                if occupied.get(up, name) == name and self._open(name, up):
                    yield up, VIA2_COST
            return
        for di in (-1, 1):
            step = (i + di, j, METAL3)
            if self._inside(i + di, j) and occupied.get(step, name) == name and self._open(name, step):
                yield step, STEP_COST
        if node not in no_via2:
            down = (i, j, METAL2)
            if occupied.get(down, name) == name:
                yield down, VIA2_COST


def runs(occupied, layer):
    """Maximal runs of one net on a track: (net, fixed index, first, last)."""
    by_track = {}
    for (i, j, level), name in occupied.items():
        if level != layer:
            continue
        fixed, moving = (i, j) if layer == METAL2 else (j, i)
        by_track.setdefault((name, fixed), []).append(moving)
    found = []
    for (name, fixed), positions in sorted(by_track.items()):
        positions.sort()
        start = previous = positions[0]
        for position in positions[1:]:
            if position != previous + 1:
                found.append((name, fixed, start, previous))
                start = position
            previous = position
        found.append((name, fixed, start, previous))
    return found


def draw(cell, library, result, terminals):
    """Wires, vias and Metal1 pads of a routing result, in grid units of GRID nm."""
    index = library.index
    metal1 = index("Metal1")
    half_via = VIA // 2
    for name, fixed, first, last in runs(result.occupied, METAL2):
        x = fixed * GRID
        cell.shapes(index("Metal2")).insert(
            db.Box(x - WIRE_HALF, first * GRID - HALF_PAD, x + WIRE_HALF, last * GRID + HALF_PAD))
    for name, fixed, first, last in runs(result.occupied, METAL3):
        y = fixed * GRID
        cell.shapes(index("Metal3")).insert(
            db.Box(first * GRID - HALF_PAD, y - WIRE_HALF, last * GRID + HALF_PAD, y + WIRE_HALF))
    for (i, j) in result.via1:
        x, y = i * GRID, j * GRID
        cell.shapes(index("Via1")).insert(db.Box(x - half_via, y - half_via, x + half_via, y + half_via))
    for (i, j) in result.via2:
        x, y = i * GRID, j * GRID
        cell.shapes(index("Via2")).insert(db.Box(x - half_via, y - half_via, x + half_via, y + half_via))
    for terminal in terminals:
        if terminal.layer != PIN or terminal.joined:
            continue
        for node in result.chosen.get(id(terminal), []):
            if node not in result.via1:
                continue
            x, y = node[0] * GRID, node[1] * GRID
            cell.shapes(metal1).insert(db.Box(x - HALF_PAD, y - HALF_PAD, x + HALF_PAD, y + HALF_PAD))
            for box in terminal.metal.get(node, []):
                cell.shapes(metal1).insert(box)
