import tomllib

import pytest

from inulay.bias import sim


def test_our_runs_take_signoff_options():
    assert "gmin=1e-15" in sim.OPTIONS
    assert f".options {sim.OPTIONS}" in sim.header()


@pytest.mark.parametrize("text", ["", "[spice]\n", "[spice]\noptions = \"\"\n"])
def test_missing_signoff_options_fail(tmp_path, text):
    path = tmp_path / "nabias.toml"
    path.write_text(text)
    with pytest.raises(ValueError, match="no \\[spice\\] options"):
        sim._signoff_options(path)


def test_garbled_signoff_configuration_fails(tmp_path):
    path = tmp_path / "nabias.toml"
    path.write_text("[spice\noptions = 1\n")
    with pytest.raises(tomllib.TOMLDecodeError):
        sim._signoff_options(path)
