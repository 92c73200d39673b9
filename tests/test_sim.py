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


# a netlist in place of the schematic

def test_inner_nets_take_flat_names():
    body = "v(x1.xnc.y) v(X1.xpm.a6)[last] v(x1.pg) v(x2.xnc.y) v(x11.a.b)\n"
    assert sim.flat_names(body) == "v(x1.xnc_y) v(x1.xpm_a6)[last] v(x1.pg) v(x2.xnc.y) v(x11.a.b)\n"


def test_given_netlist_is_flat_or_not(tmp_path):
    flat = tmp_path / "flat.spice"
    flat.write_text("* extracted\n.subckt nabias VDD VSS IOUT\nX0 a b c d sg13_hv_nmos w=3u l=6u\n.ends nabias\n")
    deep = tmp_path / "deep.spice"
    deep.write_text(".subckt nabias_ncore A\n.ends nabias_ncore\n.SUBCKT nabias VDD VSS IOUT\nXnc a nabias_ncore\n"
                    ".ends nabias\n")
    assert sim.given_cells(flat)[1] is True
    assert sim.given_cells(deep)[1] is False


def test_given_netlist_without_the_cell_fails(tmp_path):
    other = tmp_path / "other.spice"
    other.write_text(".subckt nabias_ncore A\n.ends nabias_ncore\n")
    with pytest.raises(ValueError, match="no subcircuit nabias"):
        sim.given_cells(other)
    with pytest.raises(FileNotFoundError):
        sim.given_cells(tmp_path / "missing.spice")
