import pytest

from inulay import cases, primitives_doc


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="is missing"):
        primitives_doc.read_values(tmp_path / "values.csv")


def test_values_without_their_columns_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("name,value\nx,1\n")
    with pytest.raises(ValueError, match="lacks the columns"):
        primitives_doc.read_values(path)


def full_values():
    values = {}
    for case in cases.read(cases.ROOT / "tests" / "cases" / "mirrors.toml"):
        for row, _ in primitives_doc.ROWS:
            for corner in primitives_doc.CORNERS:
                values[(f"{row}_{case['name']}", corner)] = 1.0
    return values


def test_every_mirror_row_and_corner_is_written():
    bounds = primitives_doc.limits(cases.CONFIG)
    text = primitives_doc.write(full_values(), bounds)
    assert text.count("   * - Ratio error (%)") == 15


def test_a_missing_corner_fails():
    values = full_values()
    del values[("rout_simple_n_smallest", "ss")]
    with pytest.raises(KeyError, match="rout_simple_n_smallest at ss"):
        primitives_doc.write(values, primitives_doc.limits(cases.CONFIG))
