import ast
import tomllib

import pytest

from inulay import cases, mirror_bounds, spec

GOOD = """[[array]]
name = "a"
cell = "ncore"
w = 3.0
l = 6.0
cascode_w = 3.0
cascode_l = 6.0
units = 2
"""


def test_committed_config_lists_every_case():
    assert cases.main(["--check"]) == 0
    assert len(cases.read()) >= 15


@pytest.mark.parametrize("text, message", [
    ("[[array]\nname = 1", "not valid TOML"),
    ("title = 'none'\n", "holds no \\[\\[array\\]\\] or"),
    (GOOD.replace('"ncore"', '"nokit"'), "neither ncore nor pmirror"),
    (GOOD.replace("units = 2\n", ""), "expected"),
    (GOOD + "mr = 3\n", "expected"),
    (GOOD + GOOD, "given twice"),
])
def test_garbled_cases_fail(tmp_path, text, message):
    path = tmp_path / "cases.toml"
    path.write_text(text)
    with pytest.raises(cases.CaseError, match=message):
        cases.read(path)


def test_missing_cases_file_fails(tmp_path):
    with pytest.raises(cases.CaseError, match="cannot read"):
        cases.read(tmp_path / "none.toml")


def test_bad_size_in_a_case_names_the_device(tmp_path):
    entry, = tomllib.loads(GOOD.replace("w = 3.0\n", "w = 3.333\n", 1))["array"]
    with pytest.raises(ValueError, match="M2: W = 3.333 um is off the grid"):
        cases.circuit(entry)


def test_drawn_cases_are_legal(tmp_path):
    path = tmp_path / "drawn.toml"
    path.write_text(cases.draw(7, 60))
    drawn = cases.read(path)
    assert len(drawn) == 60
    assert {entry["cell"] for entry in drawn} == {"ncore", "pmirror", "ring", "mirror", "pair", "stack", "matched",
                                                  "capacitor"}
    for entry in drawn:
        cases.layout(entry, cases.circuit(entry))
    assert cases.draw(7, 60) == path.read_text()


def test_every_generator_has_five_cases_or_more():
    found = {}
    for entry in cases.read():
        key = entry["cell"]
        if key == "mirror":
            key = entry["type"]
        elif key == "matched":
            key = entry["order"]
        elif key == "ring":
            key = f"ring_{entry['kind']}"
        found[key] = found.get(key, 0) + 1
    generators = {"simple", "cascode", "wide_swing", "pair", "stack", "common_centroid", "interdigitated",
                  "ring_p", "ring_n", "capacitor"}
    assert generators <= set(found)
    assert all(found[name] >= 5 for name in generators), found


def test_every_case_builds_its_circuit_and_takes_its_layout_options():
    for entry in cases.read():
        cases.layout(entry, cases.circuit(entry))


@pytest.mark.parametrize("table, text, message", [
    ("mirror", 'name = "m"\ntype = "mirror"\nkind = "nmos"\n', "type 'mirror' is not one of"),
    ("pair", 'name = "p"\nkind = "nmos"\nw = 3.0\nl = 3.0\nunits = 2\n', "expected"),
    ("stack", 'name = "s"\nkind = "nmos"\nw = 3.0\nunit_l = 3.0\nunits = 2\nrows = 1\nextra = 1\n', "expected"),
])
def test_garbled_generator_cases_fail(tmp_path, table, text, message):
    path = tmp_path / "cases.toml"
    path.write_text(f"[[{table}]]\n{text}")
    with pytest.raises(cases.CaseError, match=message):
        cases.read(path)


def test_matched_lists_no_ring_or_stack(capsys):
    assert cases.main(["--matched"]) == 0
    names = capsys.readouterr().out.split()
    assert names and not any(name.startswith(("guard_ring_", "stack_")) for name in names)
    assert any(name.startswith("pair_") for name in names)


def test_ringed_leaves_out_the_capacitors(capsys):
    assert cases.main(["--ringed"]) == 0
    names = capsys.readouterr().out.split()
    assert names and not any(name.startswith("capacitor_") for name in names)
    assert any(name.startswith("guard_ring_") for name in names)


def written_config():
    return cases.config(cases.read(), spec.corners(cases.LIMITS), mirror_bounds.read_fits())


def test_every_row_of_the_written_config_has_a_name_of_its_own():
    rows = tomllib.loads(written_config().replace('include = "signoff/primitives.limits.toml"\n', ""))["spec"]
    names = [row["name"] for row in rows]
    assert len(names) == len(set(names))


def test_check_fails_when_a_mirror_case_has_changed_since_its_fits(tmp_path, monkeypatch, capsys):
    changed = tmp_path / "mirrors.toml"
    changed.write_text(cases.MIRRORS.read_text().replace("w = 7.335", "w = 7.34", 1))
    files = tuple(changed if path == cases.MIRRORS else path for path in cases.FILES)
    original = cases.read
    monkeypatch.setattr(cases, "read", lambda paths=files: original(paths))
    assert cases.main(["--check"]) == 1
    assert "the unit fit of simple_n_offgrid at tt is of other parameters" in capsys.readouterr().err


def test_check_fails_without_the_fits(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(mirror_bounds, "FITS", tmp_path / "none.csv")
    assert cases.main(["--check"]) == 1
    assert "none.csv is missing" in capsys.readouterr().err


def test_supply_comes_from_the_limits_file(tmp_path, monkeypatch, capsys):
    limits = tmp_path / "primitives.limits.toml"
    limits.write_text(cases.LIMITS.read_text().replace("vdd = 3.3", "vdd = 3.0"))
    monkeypatch.setattr(cases, "LIMITS", limits)
    assert cases.main(["--check"]) == 1
    assert "is of other parameters" in capsys.readouterr().err


def imported(module):
    tree = ast.parse((cases.ROOT / "inulay" / f"{module}.py").read_text())
    return {alias.name for node in ast.walk(tree) if isinstance(node, (ast.Import, ast.ImportFrom))
            for alias in node.names}


def test_the_bounds_import_neither_the_cases_nor_the_bench():
    # the bench reads its case from cases, so cases must not import the bench
    assert "mirrors" not in imported("cases")
    assert not {"cases", "mirrors"} & imported("mirror_bounds")
