import os
import subprocess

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


def test_garbled_value_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nratio_x,tt,lots,%,extracted\n")
    with pytest.raises(ValueError, match="line 2: 'lots' is not a number"):
        primitives_doc.read_values(path)


CORNERS = primitives_doc.corners()


def full_values():
    """Every row of the configuration at every corner."""
    return {(row, corner): 1.0 for row in primitives_doc.limits(cases.CONFIG) for corner in CORNERS}


def test_corners_come_from_the_limits_file(tmp_path):
    limits = tmp_path / "primitives.limits.toml"
    limits.write_text(cases.LIMITS.read_text().replace('name = "ss"', 'name = "slow"'))
    assert primitives_doc.corners(limits) == ["tt", "slow", "ff"]


def test_every_mirror_row_and_corner_is_written_with_its_run():
    bounds = primitives_doc.limits(cases.CONFIG)
    text = primitives_doc.write(full_values(), bounds, CORNERS, "signoff run signoff/primitives.toml -j 2", "abc1234")
    mirrors = [case for case in cases.read() if case["cell"] == "mirror"]
    widlars = [case for case in mirrors if case["type"] == "widlar"]
    assert text.count("   * - Ratio error (%)") == len(mirrors) - len(widlars) > 0
    assert text.count("   * - Output current (uA)") == len(widlars) > 0
    assert text.count("   * - Compliance (V)") == len(mirrors)
    assert all(f"Bench ``m_{case['name']}``." in text for case in mirrors)
    assert "``signoff run signoff/primitives.toml -j 2`` on commit abc1234, after extraction" in text
    assert "tt at 3.3 V and 27 C" in text


def test_a_missing_corner_fails():
    values = full_values()
    del values[("rout_simple_n_smallest", "ss")]
    with pytest.raises(KeyError, match="rout_simple_n_smallest at ss"):
        primitives_doc.write(values, primitives_doc.limits(cases.CONFIG), CORNERS)


def test_a_missing_row_fails():
    # a row that the doc does not print must still be in values.csv
    values = {key: value for key, value in full_values().items() if key[0] != "area_capacitor_c1"}
    with pytest.raises(KeyError, match="no row area_capacitor_c1"):
        primitives_doc.write(values, primitives_doc.limits(cases.CONFIG), CORNERS)


def git(folder, *arguments):
    subprocess.run(["git", *arguments], cwd=folder, check=True, capture_output=True,
                   env={**os.environ, "GIT_AUTHOR_NAME": "t", "GIT_AUTHOR_EMAIL": "t@t", "GIT_COMMITTER_NAME": "t",
                        "GIT_COMMITTER_EMAIL": "t@t"})


@pytest.fixture
def repository(tmp_path):
    git(tmp_path, "init", "-q")
    (tmp_path / "source.py").write_text("x = 1\n")
    git(tmp_path, "add", "source.py")
    git(tmp_path, "commit", "-q", "-m", "one", "--date", "2000-01-01T00:00:00")
    values = tmp_path / "values.csv"
    values.write_text("row,where,value\n")
    return tmp_path, values


def head(folder):
    return subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=folder, capture_output=True,
                          text=True).stdout.strip()


def test_commit_is_the_head_of_the_run(repository):
    folder, values = repository
    assert primitives_doc.commit(values, folder) == head(folder)


def test_values_from_a_changed_tree_fail(repository):
    folder, values = repository
    (folder / "source.py").write_text("x = 2\n")
    with pytest.raises(ValueError, match="differs from HEAD in source.py"):
        primitives_doc.commit(values, folder)


def test_values_older_than_head_fail(repository):
    folder, values = repository
    os.utime(values, (0, 0))
    with pytest.raises(ValueError, match="older than HEAD"):
        primitives_doc.commit(values, folder)
