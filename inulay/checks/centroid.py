"""Common-centroid check of the matched device groups in a built cell."""

import itertools
import sys
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from inulay import kit as kit_module
from inulay.checks.common import CheckError, read_cell, read_json, region

KINDS = ("common_centroid", "interdigitated")
CENTROID_FRACTION = 0.01
TOLERANCE_UM = 1e-6
TERMINALS = ("d", "g", "s")

# Metal stack, bottom up
STACK = (
    ("Metal1", "Via1"),
    ("Metal2", "Via2"),
    ("Metal3", "Via3"),
    ("Metal4", "Via4"),
    ("Metal5", "TopVia1"),
    ("TopMetal1", "TopVia2"),
    ("TopMetal2", None),
)
LABEL_PURPOSES = ("text", "pin")
INDEX_BIN = 10000


@dataclass(frozen=True)
class Group:
    name: str
    kind: str
    step: tuple
    devices: tuple


@dataclass(frozen=True)
class Spec:
    cell: str
    devices: dict
    ports: frozenset
    groups: tuple


@dataclass(frozen=True)
class Finger:
    centre: tuple
    gate: object
    sides: tuple

    @property
    def dummy(self):
        return self.gate == self.sides[0] == self.sides[1]


@dataclass
class GroupResult:
    name: str
    kind: str
    step: tuple
    passed: bool
    reason: str = ""
    pair: tuple = ()
    dx: float = 0.0
    dy: float = 0.0
    fingers: dict = field(default_factory=dict)

    def line(self):
        verdict = "pass" if self.passed else "fail"
        counts = " ".join(f"{name}x{count}" for name, count in sorted(self.fingers.items()))
        head = f"group {self.name} {self.kind}"
        if counts:
            head += f" ({counts})"
        if not self.pair:
            return f"{head}: {verdict}, {self.reason}"
        fraction = CENTROID_FRACTION if self.kind == "common_centroid" else 1.0
        return (
            f"{head}: worst pair {self.pair[0]} {self.pair[1]}"
            f" dx {self.dx:.4f} dy {self.dy:.4f} um,"
            f" limit {fraction * self.step[0]:.4f} {fraction * self.step[1]:.4f} um: {verdict}"
        )


@dataclass
class Result:
    cell: str
    passed: bool
    reason: str = ""
    groups: list = field(default_factory=list)
    centroids: dict = field(default_factory=dict)

    def lines(self):
        lines = [group.line() for group in self.groups]
        if self.passed:
            lines.append(f"centroid: PASS {self.cell}")
        else:
            lines.append(f"centroid: FAIL {self.cell}: {self.reason}")
        return lines


# Match spec

def _require(mapping, key, kind, where):
    if not isinstance(mapping, dict) or key not in mapping:
        raise CheckError(f"match spec has no {key!r} in {where}")
    value = mapping[key]
    if not isinstance(value, kind):
        raise CheckError(f"match spec {where} {key!r} is not a {kind.__name__}")
    return value


def read_spec(path):
    data = read_json(path)

    cell = _require(data, "cell", str, "the top level")
    if not cell:
        raise CheckError("match spec names an empty cell")

    devices = {}
    for name, terminals in _require(data, "devices", dict, "the top level").items():
        nets = {}
        for terminal in TERMINALS:
            net = _require(terminals, terminal, str, f"device {name}")
            if not net:
                raise CheckError(f"device {name} has an empty {terminal!r} net")
            nets[terminal] = net
        devices[name] = nets
    if not devices:
        raise CheckError("match spec lists no devices")

    ports = _require(data, "ports", list, "the top level")
    if not all(isinstance(port, str) and port for port in ports):
        raise CheckError("match spec ports must be net names")

    groups = []
    for position, entry in enumerate(_require(data, "groups", list, "the top level")):
        where = f"group {position}"
        name = _require(entry, "name", str, where)
        where = f"group {name}"
        kind = _require(entry, "kind", str, where)
        if kind not in KINDS:
            raise CheckError(f"{where} has unknown kind {kind!r}, expected one of {', '.join(KINDS)}")
        step = _require(entry, "step_um", list, where)
        if len(step) != 2 or not all(isinstance(value, (int, float)) and not isinstance(value, bool) for value in step):
            raise CheckError(f"{where} step_um must be two numbers")
        if not all(value > 0 for value in step):
            raise CheckError(f"{where} step_um must be positive")
        members = _require(entry, "devices", list, where)
        for member in members:
            if member not in devices:
                raise CheckError(f"{where} names unknown device {member!r}")
        if len(set(members)) != len(members):
            raise CheckError(f"{where} names a device twice")
        if len(members) < 2:
            raise CheckError(f"{where} needs at least two devices")
        groups.append(Group(name, kind, (float(step[0]), float(step[1])), tuple(members)))
    if not groups:
        raise CheckError("match spec lists no groups")
    if len({group.name for group in groups}) != len(groups):
        raise CheckError("match spec repeats a group name")

    return Spec(cell, devices, frozenset(ports), tuple(groups))


# Extraction

class _NetIndex:
    """Point look-up of the net that owns a shape on one layer."""

    def __init__(self):
        self.bins = defaultdict(list)

    def add(self, polygon, key):
        box = polygon.bbox()
        for column in range(box.left // INDEX_BIN, box.right // INDEX_BIN + 1):
            for row in range(box.bottom // INDEX_BIN, box.top // INDEX_BIN + 1):
                self.bins[column, row].append((box, polygon, key))

    def find(self, point):
        found = set()
        for box, polygon, key in self.bins.get((point.x // INDEX_BIN, point.y // INDEX_BIN), ()):
            if box.contains(point) and polygon.inside(point):
                found.add(key)
        return found


def _read_cell(gds_path, cell_name):
    layout, cell = read_cell(gds_path, cell_name)
    # Flatten our own copy so every net lives in one circuit.
    cell.flatten(True)
    return layout, cell


def extract(gds_path, cell_name, kit=None):
    """Fingers of the cell, each with its gate net and its two S/D nets.

    A net is its label name where a label sits on it, else ('net', id).
    """
    kit = kit or kit_module.load()
    layout, cell = _read_cell(gds_path, cell_name)

    def index(name):
        return layout.layer(*kit.layer(name))

    gates = db.Region(cell.begin_shapes_rec(index("Activ"))) & db.Region(cell.begin_shapes_rec(index("GatPoly")))
    if gates.is_empty():
        raise CheckError(f"cell {cell.name} holds no finger (GatPoly over Activ)")

    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    activ = l2n.make_layer(index("Activ"), "activ")
    poly = l2n.make_layer(index("GatPoly"), "poly")
    contact = l2n.make_layer(index("Cont"), "contact")
    diffusion = activ - poly
    l2n.register(diffusion, "diffusion")

    # Connectivity
    for region in (diffusion, poly, contact):
        l2n.connect(region)
    l2n.connect(diffusion, contact)
    l2n.connect(poly, contact)
    metals = {}
    below = contact
    for metal_name, via_name in STACK:
        metal = l2n.make_layer(index(metal_name), metal_name)
        metals[metal_name] = metal
        l2n.connect(metal)
        l2n.connect(below, metal)
        if via_name is None:
            break
        via = l2n.make_layer(index(via_name), via_name)
        l2n.connect(via)
        l2n.connect(metal, via)
        below = via
    l2n.extract_netlist()

    circuit = l2n.netlist().circuit_by_name(cell.name)
    if circuit is None:
        raise CheckError(f"cell {cell.name} holds no nets")
    indexes = {"diffusion": _NetIndex(), "poly": _NetIndex()}
    indexes.update((name, _NetIndex()) for name in metals)
    regions = {"diffusion": diffusion, "poly": poly, **metals}
    for net in circuit.each_net():
        for name, region in regions.items():
            for polygon in l2n.shapes_of_net(net, region, True).each():
                indexes[name].add(polygon, net.cluster_id)

    # Labels
    names = defaultdict(set)
    for metal_name, _ in STACK:
        for purpose in LABEL_PURPOSES:
            layer = layout.find_layer(*kit.layer(f"{metal_name}.{purpose}"))
            if layer is None:
                continue
            for shape in cell.each_shape(layer):
                if not shape.is_text():
                    continue
                text = shape.text
                owners = indexes[metal_name].find(text.trans.disp.to_p())
                if not owners:
                    raise CheckError(
                        f"label {text.string} at {_um(text.trans.disp.to_p(), layout.dbu)} "
                        f"sits on no {metal_name} shape"
                    )
                for owner in owners:
                    names[owner].add(text.string)
    for owner, labels in names.items():
        if len(labels) > 1:
            raise CheckError(f"labels {', '.join(sorted(labels))} sit on one net")

    def net_of(owner):
        labels = names.get(owner)
        return next(iter(labels)) if labels else ("net", owner)

    # Fingers
    fingers = []
    for polygon in gates.each_merged():
        centre = _centre(polygon, layout.dbu)
        where = f"({centre[0]:.3f}, {centre[1]:.3f})"
        # A hull point of the finger lies on its own poly, edges included.
        gate = indexes["poly"].find(next(polygon.each_point_hull()))
        if len(gate) != 1:
            raise CheckError(f"finger at {where} has no single gate net")
        touched = []
        for edge in polygon.each_edge():
            touched.extend(net_of(owner) for owner in _outside(polygon, edge, indexes["diffusion"]))
        distinct = list(dict.fromkeys(touched))
        if len(touched) < 2 or len(distinct) > 2:
            raise CheckError(
                f"finger at {where} touches S/D on {len(touched)} edges with {len(distinct)} nets, "
                "expected two sides"
            )
        sides = (distinct[0], distinct[-1])
        fingers.append(Finger(centre, net_of(gate.pop()), sides))
    return fingers


def _centre(polygon, dbu):
    """Area centroid in um, holes taken out."""
    area = moment_x = moment_y = 0.0
    contours = [list(polygon.each_point_hull())]
    contours += [list(polygon.each_point_hole(hole)) for hole in range(polygon.holes())]
    for position, points in enumerate(contours):
        signed = cx = cy = 0.0
        for first, second in zip(points, points[1:] + points[:1]):
            cross = first.x * second.y - second.x * first.y
            signed += cross
            cx += (first.x + second.x) * cross
            cy += (first.y + second.y) * cross
        if signed == 0:
            continue
        weight = abs(signed) / 2 * (1 if position == 0 else -1)
        area += weight
        moment_x += weight * cx / (3 * signed)
        moment_y += weight * cy / (3 * signed)
    return (moment_x / area * dbu, moment_y / area * dbu)


def _outside(polygon, edge, index):
    middle = db.Point((edge.p1.x + edge.p2.x) // 2, (edge.p1.y + edge.p2.y) // 2)
    dx, dy = edge.dx(), edge.dy()
    length = max(abs(dx), abs(dy))
    if length == 0:
        return set()
    normal = (-round(dy / length), round(dx / length))
    for sign in (1, -1):
        probe = db.Point(middle.x + sign * normal[0], middle.y + sign * normal[1])
        if not polygon.inside(probe):
            return index.find(probe)
    return set()


def _um(point, dbu):
    return f"({point.x * dbu:.3f}, {point.y * dbu:.3f})"


# Binding fingers to devices

def _labelled(net):
    return isinstance(net, str)


class _Binding:
    """Unlabelled layout nets bound one to one to internal schematic nets."""

    def __init__(self, ports, labels):
        self.reserved = set(ports) | set(labels)
        self.forward = {}
        self.backward = {}

    def extend(self, pairs):
        """The new bindings that pairs of (layout net, schematic net) need, or None if they clash."""
        forward, backward = {}, {}
        for net, schematic in pairs:
            if _labelled(net):
                if net != schematic:
                    return None
                continue
            if schematic in self.reserved:
                return None
            bound = self.forward.get(net, forward.get(net))
            if bound is not None and bound != schematic:
                return None
            owner = self.backward.get(schematic, backward.get(schematic))
            if owner is not None and owner != net:
                return None
            forward[net] = schematic
            backward[schematic] = net
        return forward

    def commit(self, forward):
        for net, schematic in forward.items():
            self.forward[net] = schematic
            self.backward[schematic] = net


def _orientations(finger, terminals):
    first, second = finger.sides
    gate = (finger.gate, terminals["g"])
    yield (gate, (first, terminals["d"]), (second, terminals["s"]))
    yield (gate, (first, terminals["s"]), (second, terminals["d"]))


def bind(fingers, spec):
    """Device name for every finger that is no dummy, by net consistency run to a fixpoint."""
    active = [finger for finger in fingers if not finger.dummy]
    if not active:
        raise CheckError("every finger is a dummy")
    labels = {net for finger in fingers for net in (finger.gate, *finger.sides) if _labelled(net)}
    binding = _Binding(spec.ports, labels)
    devices = sorted(spec.devices.items())
    owner = {}

    changed = True
    while changed:
        changed = False
        for position, finger in enumerate(active):
            options = {}
            for name, terminals in devices:
                for pairs in _orientations(finger, terminals):
                    forward = binding.extend(pairs)
                    if forward is not None:
                        options.setdefault(name, []).append(forward)
            if not options:
                message = f"finger at {_where(finger)} with {_nets(finger)} fits no device"
                used = {net for _, terminals in devices for net in terminals.values()}
                unlabelled = sorted((spec.ports & used) - labels)
                if unlabelled:
                    message += f" (ports with no label on a finger net: {', '.join(unlabelled)})"
                raise CheckError(message)
            if len(options) > 1:
                continue
            (name, choices), = options.items()
            owner[position] = name
            # Commit only what every consistent orientation agrees on.
            common = dict(set.intersection(*(set(choice.items()) for choice in choices)))
            if any(binding.forward.get(net) != schematic for net, schematic in common.items()):
                binding.commit(common)
                changed = True

    unresolved = [finger for position, finger in enumerate(active) if position not in owner]
    if unresolved:
        finger = unresolved[0]
        candidates = [
            name for name, terminals in devices
            if any(binding.extend(pairs) is not None for pairs in _orientations(finger, terminals))
        ]
        raise CheckError(
            f"{len(unresolved)} finger(s) fit several devices, first at {_where(finger)} "
            f"with {_nets(finger)}: {', '.join(candidates)}"
        )
    return [(finger, owner[position]) for position, finger in enumerate(active)]


def _where(finger):
    return f"({finger.centre[0]:.3f}, {finger.centre[1]:.3f})"


def _nets(finger):
    def show(net):
        return net if _labelled(net) else f"unlabelled#{net[1]}"
    return f"gate {show(finger.gate)}, S/D {show(finger.sides[0])} {show(finger.sides[1])}"


# Judgement

def judge(name, kind, step_um, centroids, fingers=None):
    """Verdict of one group from device centroids in um."""
    step = (float(step_um[0]), float(step_um[1]))
    result = GroupResult(name, kind, step, False, fingers=dict(fingers or {}))
    if kind not in KINDS:
        result.reason = f"unknown kind {kind!r}"
        return result
    if not (step[0] > 0 and step[1] > 0):
        result.reason = "step must be positive"
        return result
    if len(centroids) < 2:
        result.reason = "needs at least two devices"
        return result

    worst = None
    for first, second in itertools.combinations(sorted(centroids), 2):
        dx = abs(centroids[second][0] - centroids[first][0])
        dy = abs(centroids[second][1] - centroids[first][1])
        score = max(dx / step[0], dy / step[1])
        if worst is None or score > worst[0]:
            worst = (score, (first, second), dx, dy)
    _, result.pair, result.dx, result.dy = worst

    def within(fraction):
        return all(
            abs(centroids[b][0] - centroids[a][0]) <= fraction * step[0] + TOLERANCE_UM
            and abs(centroids[b][1] - centroids[a][1]) <= fraction * step[1] + TOLERANCE_UM
            for a, b in itertools.combinations(sorted(centroids), 2)
        )

    pair = f"{result.pair[0]} {result.pair[1]} dx {result.dx:.4f} dy {result.dy:.4f} um"
    if not within(1.0):
        result.reason = f"{pair} is more than one step ({step[0]:g} {step[1]:g} um) apart"
    elif kind == "common_centroid" and not within(CENTROID_FRACTION):
        result.reason = (
            f"{pair} exceeds {CENTROID_FRACTION:.0%} of the step "
            f"({CENTROID_FRACTION * step[0]:.4f} {CENTROID_FRACTION * step[1]:.4f} um)"
        )
    else:
        result.passed = True
    return result


# Check

def check(gds_path, spec_path, kit=None):
    cell = Path(gds_path).stem
    try:
        spec = read_spec(spec_path)
        cell = spec.cell
        fingers = extract(gds_path, spec.cell, kit)
        owned = defaultdict(list)
        for finger, name in bind(fingers, spec):
            owned[name].append(finger.centre)
    except (CheckError, kit_module.KitError) as error:
        return Result(cell, False, str(error))
    except Exception as error:
        return Result(cell, False, f"check crashed: {type(error).__name__}: {error}")

    centroids = {
        name: (sum(x for x, _ in centres) / len(centres), sum(y for _, y in centres) / len(centres))
        for name, centres in owned.items()
    }
    result = Result(cell, True, centroids=centroids)
    for group in spec.groups:
        missing = [name for name in group.devices if name not in centroids]
        if missing:
            verdict = GroupResult(group.name, group.kind, group.step, False)
            verdict.reason = f"device {', '.join(missing)} has no finger"
        else:
            verdict = judge(
                group.name, group.kind, group.step,
                {name: centroids[name] for name in group.devices},
                {name: len(owned[name]) for name in group.devices},
            )
        result.groups.append(verdict)

    failed = [group for group in result.groups if not group.passed]
    if failed:
        result.passed = False
        result.reason = f"group {failed[0].name}: {failed[0].reason}"
        if len(failed) > 1:
            result.reason += f" (and {len(failed) - 1} more group(s))"
    return result


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m inulay.checks.centroid GDS SPEC_JSON", file=sys.stderr)
        print("centroid: FAIL -: expected a GDS and a match spec")
        return 1
    result = check(argv[0], argv[1])
    for line in result.lines():
        print(line)
    return 0 if result.passed else 1


if __name__ == "__main__":
    sys.exit(main())
