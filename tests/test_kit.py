import subprocess
import sys

import pytest

from conftest import CELLS
from etalonlib import kit as kitmod


# NETLIST CUTTING
def kit_devices(spice_text, cell):
    """The kit subcircuit's devices, read line by line without the cutter's code."""
    inside, found = False, {}
    for line in spice_text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == cell
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if inside and not words[0].startswith("*"):
            found[words[0]] = words[1:]
    return found


@pytest.mark.parametrize("cell", CELLS)
def test_cut_netlist_matches_kit_device_by_device(kit, cell):
    spice_text = kit["spice"].read_text()
    expected = kit_devices(spice_text, cell)
    cut = kitmod.cut_netlist(kit["spice"], cell)
    devices = kitmod.devices(cut)
    assert len(devices) == len(expected) > 0
    for name, nodes, model, parameters in devices:
        words = expected[name]
        assert list(nodes) == words[:4]
        assert model == words[4]
        kit_parameters = dict(word.split("=", 1) for word in words[5:])
        assert {key: kitmod.spice_number(value) for key, value in parameters.items()} == \
            {key.lower(): kitmod.spice_number(value) for key, value in kit_parameters.items()}
    assert kitmod.subckt_ports(cut) == kitmod.cell_ports(spice_text, cell)


def test_cut_of_unknown_cell_fails(kit):
    with pytest.raises(kitmod.KitError, match="no subcircuit"):
        kitmod.cut_netlist(kit["spice"], "sg13g2_nosuchcell")


def test_spice_numbers():
    assert kitmod.spice_number("130.00n") == pytest.approx(130e-9)
    assert kitmod.spice_number("1.12u") == pytest.approx(1.12e-6)
    assert kitmod.spice_number("2.176e-13") == pytest.approx(2.176e-13)
    with pytest.raises(kitmod.KitError):
        kitmod.spice_number("w1")


# KIT NAME AND PATHS
def test_made_up_kit_name_fails():
    with pytest.raises(kitmod.KitError, match="unknown kit 'nokit'"):
        kitmod.kit_paths("nokit")


def test_made_up_kit_name_fails_on_the_command_line(tmp_path):
    result = subprocess.run([sys.executable, "-m", "etalonlib.cli", "--build", str(tmp_path), "kit",
                             "--kit", "nokit", "sg13g2_inv_2"], capture_output=True, text=True)
    assert result.returncode == 1
    assert "unknown kit 'nokit'" in result.stderr
    assert "Traceback" not in result.stderr


def test_missing_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kitmod.KitError, match="PDK_ROOT"):
        kitmod.kit_paths()


def test_spice_env_names_the_kit(kit, monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    assert kitmod.spice_env()["PDK"] == "ihp-sg13g2"


# HEADER
@pytest.fixture(scope="module")
def header(kit):
    return kitmod.read_header(kit["lib"], ["sg13g2_inv_2", "sg13g2_nand4_1"])


def test_header_units_and_thresholds(header):
    assert header["units"]["time_unit"] == "1ns"
    assert header["units"]["capacitive_load_unit"] == ["1", "pf"]
    assert header["scale"]["time"] == 1e-9
    assert header["scale"]["capacitance"] == 1e-12
    numbers = header["numbers"]
    assert numbers["slew_derate_from_library"] == 1
    assert (numbers["slew_lower_threshold_pct_rise"], numbers["slew_upper_threshold_pct_rise"]) == (20, 80)
    assert numbers["input_threshold_pct_fall"] == 50
    assert header["operating_conditions"] == {"name": "sg13g2_stdcell_typ_1p20V_25C", "process": 1.0,
                                              "temperature": 25.0, "voltage": 1.2}


def test_header_cells(header):
    inv = header["cells"]["sg13g2_inv_2"]
    assert inv["pins"]["Y"]["function"] == "!(A)"
    assert inv["pins"]["Y"]["max_capacitance"] == pytest.approx(0.6e-12)
    assert inv["pins"]["A"] == {"direction": "input", "max_transition": pytest.approx(2.5074e-9)}
    index = inv["indices"]["A->Y"]
    assert len(index["slews"]) == 7 and index["slews"][0] == pytest.approx(18.6e-12)
    assert index["loads"][-1] == pytest.approx(0.6e-12)
    assert set(header["cells"]["sg13g2_nand4_1"]["indices"]) == {"A->Y", "B->Y", "C->Y", "D->Y"}


def test_header_of_unknown_cell_fails(kit):
    with pytest.raises(kitmod.KitError, match="no cell sg13g2_nosuchcell"):
        kitmod.read_header(kit["lib"], ["sg13g2_nosuchcell"])


def test_unreadable_units():
    assert kitmod.unit_value("1ns") == 1e-9
    with pytest.raises(kitmod.KitError):
        kitmod.unit_value("1 parsec")
