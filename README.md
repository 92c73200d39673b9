# Inulay

Inulay draws matched analog layout on IHP SG13G2 from the kit's SG13_dev PCells (sg13_hv_nmos and sg13_hv_pmos units with our own gate heads), places it in common-centroid order with dummies, rings it, and wires it with our own Metal2/Metal3 grid router. From these parts it builds a cascoded beta-multiplier bias cell of 3.5 nA for 3.3 V (nabias).

## Set-up and run

On a fresh machine with the tools below, from the repository's root:

    python3 -m pip install -e . && make
    python3 -m pip install -e . && python3 -m pytest -q tests

The first builds every layout, netlist and match spec into build/: the bias cell, its sub-cells and every case of tests/cases. It runs our centroid check on each cell with matched devices, our guard-ring and LU.b checks on every cell, and `signoff run` on every configuration in signoff/. The second runs the tests. CI runs both through `bash .ci/run`, which also prints the open items and the time of each step.

CI installs the project itself with pip and, with apt-get, the Debian packages make and patch where the image lacks them. Everything else comes from the machine image: Python 3.11 with the klayout module, ngspice, Magic, Netgen, KLayout, `signoff` and the kit under `$PDK_ROOT`. CI stops early and names what is missing.

## Tools

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction and the specification table |
| IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2` | PCells, layer map, rule values, ngspice models |
| KLayout's Python module (`klayout`) | drawing and reading layout |
| Magic, Netgen, ngspice, KLayout | called by `signoff` |

Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending, and the cell is not signed off.

## Array sizes

The two arrays of the bias cell take any set in these ranges, and a size outside them is refused with a message that names the cell and the device. W and L are real numbers of um on the kit's 5 nm drawing grid.

| Parameter | Range |
|---|---|
| W of a unit (mirror and cascode) | 3 to 10 um |
| L of a unit | 3 to 10 um |
| units per branch | 2 to 8, even (two-row common centroids) |
| mr (PMOS bank only) | 1 to 8 |

A PMOS array whose P+ would lie more than 18 um from its ring gets an n+ tie row between all rows (LU.a), and an NMOS array a p+ tie row in the same way (LU.b). The core array stays within 18 um at every size in the table, while NMOS cascode and wide-swing mirrors in two rows and NMOS stacks of four rows or more can need tie rows. `python3 -m inulay.cases --draw SEED COUNT` prints random array and ring sets in the form of tests/cases, for a review outside CI.

## Generators

Each generator returns a circuit (the schematic, as `inulay.netlist.Circuit`), and its `layout` function takes that circuit with the layout options (rows, order) and returns a layout object whose `build(ports)` draws the cell; `match_spec(ports)` gives what our checks read. A size outside the range, or layout options that the units can't take, is refused with a message that names the cell and the device and states the rule.

| Generator | Circuit parameters | Layout options | Example |
|---|---|---|---|
| `inulay.bias.cells.ncore_circuit`, `ncore_layout` | W, L of M2 and M3, W, L of the cascodes, units per branch | none | `ncore_layout(ncore_circuit(3.0, 6.0, 3.0, 6.0, 2))` |
| `inulay.bias.cells.pmirror_circuit`, `pmirror_layout` | the same, and mr | none | `pmirror_layout(pmirror_circuit(3.0, 6.0, 3.0, 6.0, 2, 5))` |
| `inulay.primitives.mirror.simple`, `layout` | kind (nmos on VSS, pmos on VDD), W, L, units of input M1 and output M2 | rows (1 or 2) | `layout(simple("pmos", 3.5, 6.25, 2, 6), rows=2)` |
| `inulay.primitives.mirror.cascode`, `layout` | as simple, and W, L of the cascodes M3 and M4 | rows | `layout(cascode("nmos", 3.0, 3.0, 3.0, 3.0, 1, 2))` |
| `inulay.primitives.mirror.cascode_output`, `layout` | as simple, and W, L of the cascode M3 on M2 only, its gate on the port BIAS | rows | `layout(cascode_output("nmos", 3.0, 3.0, 3.0, 3.0, 1, 2))` |
| `inulay.primitives.widlar.widlar`, `layout` | as simple, and W, L and segments of R1, a kit rhigh from M2's source to the rail (W 0.5 to 2 um, L of a straight segment 0.96 to 50 um, 1 to 16 segments in series) | rows | `layout(widlar("nmos", 10.0, 3.0, 2, 16, 0.5, 17.0, segments=4), rows=2)` |
| `inulay.primitives.mirror.wide_swing`, `layout` | as cascode, and W, L and units of the bias diode M5 (port BIAS) | rows | `layout(wide_swing("nmos", 10.0, 5.0, 10.0, 5.0, 3.0, 6.0, 2, 4, bias_units=2), rows=2)` |
| `inulay.primitives.pair.circuit`, `layout` | kind, W, L, units of each side | rows | `layout(circuit("nmos", 3.0, 3.0, 2))` |
| `inulay.primitives.stack.circuit`, `layout` | kind, W, unit L, units in series (2 to 128) | rows (a divisor of units, at most units / 2) | `layout(circuit("nmos", 3.0, 10.0, 100), rows=10)` |
| `inulay.primitives.matched.circuit`, `layout` | kind, W, L, counts of 2 to 4 devices | order (common_centroid or interdigitated), rows | `layout(circuit("pmos", 5.0, 5.0, [2, 2, 2, 2]), rows=2)` |
| `inulay.primitives.capacitor.circuit`, `layout` | W and L of the cap_cmim plate, 3 to 75 um; via stacks from both plates to Metal3 pins PLUS and MINUS | none | `layout(circuit(42.2, 42.2))` |
| `inulay.primitives.ring.circuit`, `layout` | kind (p: p+ ring on VSS around an NMOS; n: n+ ring in an n-well on VDD around a PMOS), W and L of the guarded device M1, units from 1 to 8 | none | `layout(circuit("n", 7.335, 4.125, 3))` |

Every transistor generator takes W and L from 3 to 10 um on the 5 nm grid, and 1 to 16 units per device. The kit's hv models are fitted for W up to 10 um, so a unit is never wider and a wider device is drawn as more units. A common-centroid order in one row takes at most one odd count, and in two rows only even counts; an interdigitated order takes two devices of equal counts. The guarded device's drain, gate and source are the ports D, G and S, so that signoff's LVS has a device to compare. tests/cases holds at least five sets for each generator, each built as its own cell and signed off in signoff/primitives.toml. The stack places each unit as its own device, without dummies since it has no matched partner, and wires the chain with the router.

## Layout

| Path | Contents |
|---|---|
| inulay/kit.py | kit paths, layers and rule values, read from the kit's own files |
| inulay/devices.py | hv NMOS and PMOS units, ptap1 and ntap1 |
| inulay/placement.py | common-centroid and interdigitated orders, dummies |
| inulay/guard.py | p+ and n-well guard rings |
| inulay/route.py | grid A* router on Metal2 and Metal3 |
| inulay/netlist.py | circuit descriptions and the SPICE writer |
| inulay/primitives/array.py | a matched array: placement, ring, routing, labels |
| inulay/bias/cells.py | nabias_ncore, nabias_pmirror and the stacks nabias_m14 and nabias_m15 |
| inulay/bias/layout.py | the whole bias cell: the start-up's cells nabias_startup and nabias_m18, the rows of sub-cells, the caps over the stacks and the wiring between them |
| inulay/primitives/ | the generators of the table above, and array.py, which places, rings and routes them |
| inulay/cases.py, tests/cases/*.toml | parameter sets of every generator, each built as its own cell and listed in signoff/primitives.toml, which the script writes |
| inulay/bias/nabias.py, sizing.toml | the bias cell's schematic and its committed sizing |
| inulay/bias/size.py, mismatch.py, pole.py, leakage.py, restart.py | the sizing study and the characterisation runs behind doc/design.rst, run outside CI |
| inulay/bias/attempts/ | sizings of the start-up attempts that doc/design.rst records, for `python3 -m inulay.bias.size --startup-only --sizing FILE` |
| inulay/sim.py | our own ngspice runner, the reader of the tables that wrdata writes and the current band of a load line |
| inulay/spec.py | rows and corners of a signoff configuration or limits file |
| inulay/bias/measure.py | post steps of the bias cell's benches: fits, settling, the hold of each operating point |
| inulay/mirror_bounds.py, mirror_fits.csv | the mirror rows' bounds, from ngspice fits of single units at each case's sizes and current (`python3 -m inulay.cases --fit` writes the table) |
| inulay/mirrors.py | the mirror bench that signoff runs on every mirror case: ratio, load line, output resistance, its 0.707 frequency and compliance, beside the hand model from the schematic's .op |
| benches/ | ngspice decks of the bias cell; each holds its operating point in a short transient with `inulay/bias/measure.py hold`, and the static bench lists the probes of its transistors from the netlist it runs with `inulay/bias/measure.py probes` |
| inulay/checks/centroid.py | centroid check on built layout |
| inulay/checks/guard_ring.py | guard rings on built layout: closed around the gates they guard, no point more than 0.19 um from a contact, Metal1 labelled with the ring's net |
| inulay/checks/latchup.py | LU.b on built layout: every part of N+ Activ within 20 um of a substrate tie, where the kit's deck judges whole shapes |
| signoff/ | configurations, locked limits, open items (pending) |
| tests/ | pytest, with planted faults in tests/faults |
| doc/ | design notes (design.rst), the mirror figures (primitives.rst, written by `python3 -m inulay.primitives_doc` from signoff's values.csv) and the review table (design_review.rst) |
