# Inulay

Inulay draws matched analog layout on IHP SG13G2 from the kit's SG13_dev PCells (sg13_hv_nmos and sg13_hv_pmos units with our own gate heads), places it in common-centroid order with dummies, rings it, and wires it with our own Metal2/Metal3 grid router. From these parts it builds a cascoded beta-multiplier bias cell of 3.5 nA for 3.3 V (nabias).

## Set-up and run

On a fresh machine with the tools below, from the repository's root:

    python3 -m pip install -e . && make
    python3 -m pip install -e . && python3 -m pytest -q tests

The first builds every layout, netlist and match spec into build/, runs our centroid check on each cell, and runs `signoff run` on every configuration in signoff/. The second runs the tests. CI runs both through `bash .ci/run`, which also installs what they need and prints the open items.

## Tools

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction and the specification table |
| IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2` | PCells, layer map, rule values, ngspice models |
| KLayout's Python module (`klayout`) | drawing and reading layout |
| Magic, Netgen, ngspice, KLayout | called by `signoff` |

Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending, and the cell is not signed off.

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
| inulay/bias/cells.py | nabias_ncore and nabias_pmirror |
| inulay/bias/nabias.py, sizing.toml | the bias cell's schematic and its committed sizing |
| inulay/measure.py | post steps of the benches: fits, settling, operating-point checks |
| benches/ | ngspice decks of the bias cell |
| inulay/checks/centroid.py | centroid check on built layout |
| signoff/ | configurations, locked limits, open items (pending) |
| tests/ | pytest, with planted faults in tests/faults |
| doc/ | design notes (design.rst) and the review table (design_review.rst) |
