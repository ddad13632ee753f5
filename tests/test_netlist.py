import os

import pytest

from conftest import CELLS
from etalonlib import cli
from etalonlib import netlist as netlistmod
from etalonlib.kit import KitError


# NETLIST CUTTING
@pytest.fixture(scope="module")
def spice_text(kit):
    return kit["spice"].read_text()


@pytest.mark.parametrize("cell", CELLS)
def test_cut_netlist_matches_kit_device_by_device(kit, spice_text, cell):
    netlistmod.compare_cut(netlistmod.cut_netlist(kit["spice"], cell), spice_text, cell)


def test_cut_of_unknown_cell_fails(kit):
    with pytest.raises(KitError, match="no subcircuit"):
        netlistmod.cut_netlist(kit["spice"], "sg13g2_nosuchcell")


# NETLIST COMPARISON
def device_line(text, device):
    return next(line for line in text.splitlines() if line.split()[:1] == [device])


def edit_device(text, device, old, new):
    line = device_line(text, device)
    assert old in line.split(), f"{old} is not on the line of {device}"
    return text.replace(line, " ".join(new if word == old else word for word in line.split()), 1)


def split_line(line):
    words = line.split()
    return (" ".join(words[:6]) + "\n* split\n+ " + " ".join(words[6:9]) + "\n  + "
            + " ".join(words[9:]))


def kit_body(spice_text, cell):
    start = spice_text.index(f".subckt {cell} ")
    return spice_text[start:spice_text.index(".ends", start)]


@pytest.fixture(scope="module")
def cut_a21oi(kit):
    return netlistmod.cut_netlist(kit["spice"], "sg13g2_a21oi_1")


@pytest.fixture(scope="module")
def cut_inv(kit):
    return netlistmod.cut_netlist(kit["spice"], "sg13g2_inv_2")


def test_doubled_length_fails(cut_a21oi, spice_text):
    cut = edit_device(cut_a21oi, "XN1", "l=130.00n", "l=260.00n")
    with pytest.raises(KitError,
                       match="sg13g2_a21oi_1: .*device XN1: l is 260.00n in the cut, 130.00n in the kit"):
        netlistmod.compare_cut(cut, spice_text, "sg13g2_a21oi_1")


@pytest.mark.parametrize("width", ["1.49u", "1.4800001u", "1.47u"])
def test_changed_width_fails(cut_inv, spice_text, width):
    cut = edit_device(cut_inv, "XN0", "w=1.48u", f"w={width}")
    with pytest.raises(KitError, match=f"device XN0: w is {width} in the cut, 1.48u in the kit"):
        netlistmod.compare_cut(cut, spice_text, "sg13g2_inv_2")


def test_same_width_in_another_form_passes(cut_inv, spice_text):
    cut = edit_device(cut_inv, "XN0", "w=1.48u", "w=1480n")
    cut = edit_device(cut, "XP0", "w=2.24u", "W=2.24E-6")
    netlistmod.compare_cut(cut, spice_text, "sg13g2_inv_2")


def test_dropped_device_fails(cut_a21oi, spice_text):
    cut = cut_a21oi.replace(device_line(cut_a21oi, "XP1") + "\n", "")
    with pytest.raises(KitError, match="device XP1 of the kit is missing from the cut"):
        netlistmod.compare_cut(cut, spice_text, "sg13g2_a21oi_1")


def test_added_device_fails(cut_inv, spice_text):
    extra = device_line(cut_inv, "XN0").replace("XN0", "XN1", 1)
    cut = cut_inv.replace(".ends", extra + "\n.ends")
    with pytest.raises(KitError, match="device XN1 of the cut is not in the kit"):
        netlistmod.compare_cut(cut, spice_text, "sg13g2_inv_2")


def test_renamed_net_fails(cut_a21oi, spice_text):
    cut = cut_a21oi.replace(" net1 ", " net9 ")
    with pytest.raises(KitError, match="device XN1: nodes are Y A1 net9 VSS in the cut, "
                                              "Y A1 net1 VSS in the kit"):
        netlistmod.compare_cut(cut, spice_text, "sg13g2_a21oi_1")


def test_swapped_ports_fail(cut_a21oi, spice_text):
    cut = cut_a21oi.replace("Y A1 A2 B1 VDD VSS", "Y A2 A1 B1 VDD VSS", 1)
    with pytest.raises(KitError, match="ports are Y A2 A1 B1 VDD VSS in the cut"):
        netlistmod.compare_cut(cut, spice_text, "sg13g2_a21oi_1")


@pytest.mark.parametrize("device, old, new, message", [
    ("XP0", "sg13_lv_pmos", "sg13_hv_pmos", "device XP0: model is sg13_hv_pmos in the cut"),
    ("XN0", "ng=2", "", "device XN0: parameter ng is missing from the cut"),
    ("XN0", "m=1", "m=1 nf=2", "device XN0: parameter nf of the cut is not in the kit"),
])
def test_changed_model_or_parameter_fails(cut_inv, spice_text, device, old, new, message):
    cut = edit_device(cut_inv, device, old, new)
    with pytest.raises(KitError, match=message):
        netlistmod.compare_cut(cut, spice_text, "sg13g2_inv_2")


def test_continuation_lines_on_both_sides_pass(cut_a21oi, spice_text):
    cut = cut_a21oi.replace(device_line(cut_a21oi, "XN1"), split_line(device_line(cut_a21oi, "XN1")))
    cut = cut.replace("Y A1 A2 B1 VDD VSS", "Y A1 A2\n+ B1 VDD VSS", 1)
    body = kit_body(spice_text, "sg13g2_a21oi_1")
    split_kit = spice_text.replace(body, body.replace(device_line(body, "XP2"),
                                                      split_line(device_line(body, "XP2"))))
    netlistmod.compare_cut(cut, split_kit, "sg13g2_a21oi_1")

    doubled = cut.replace("+ w=740.00n l=130.00n", "+ w=740.00n l=260.00n")
    assert doubled != cut
    with pytest.raises(KitError, match="device XN1: l is 260.00n in the cut"):
        netlistmod.compare_cut(doubled, split_kit, "sg13g2_a21oi_1")


def test_doubled_length_in_a_kit_continuation_fails(cut_a21oi, spice_text):
    body = kit_body(spice_text, "sg13g2_a21oi_1")
    faulty = split_line(device_line(body, "XN1")).replace("l=130.00n", "l=260.00n")
    kit_text = spice_text.replace(body, body.replace(device_line(body, "XN1"), faulty))
    with pytest.raises(KitError, match="device XN1: l is 130.00n in the cut, 260.00n in the kit"):
        netlistmod.compare_cut(cut_a21oi, kit_text, "sg13g2_a21oi_1")


@pytest.mark.parametrize("garble, message", [
    (lambda cut: "+ stray\n" + cut, "continuation line with no line before it"),
    (lambda cut: cut.replace(".ends", ""), "has no .ends"),
    (lambda cut: cut.replace("sg13g2_inv_2", "sg13g2_inv_4"), "subcircuit sg13g2_inv_4 besides"),
    (lambda cut: "", "no subcircuit sg13g2_inv_2"),
    (lambda cut: cut + "XN9 Y A VSS VSS sg13_lv_nmos w=1u l=130n\n", "statement outside subcircuit"),
    (lambda cut: cut + cut, "second subcircuit sg13g2_inv_2"),
    (lambda cut: cut.replace("l=130.00n", "l=130.00mil", 1), "unreadable SPICE number '130.00mil'"),
    (lambda cut: cut.replace("ng=2", "ng=", 1), "garbled parameter 'ng='"),
    (lambda cut: cut.replace("m=1", "m=1 m=2", 1), "parameter m given twice"),
    (lambda cut: cut.replace("m=1", "m=1 extra", 1), "'extra' follows the parameters of XN0"),
    (lambda cut: cut.replace(".ends", "XN9 sg13_lv_nmos\n.ends"), "device XN9 lacks nodes or a model"),
    (lambda cut: cut.replace(".ends", ".param wide=2u\n.ends"), "control line .param inside"),
    (lambda cut: cut.replace(".ends", device_line(cut, "XN0") + "\n.ends"), "device XN0 appears twice"),
])
def test_garbled_cut_fails(cut_inv, spice_text, garble, message):
    with pytest.raises(KitError, match=message):
        netlistmod.compare_cut(garble(cut_inv), spice_text, "sg13g2_inv_2")


def test_garbled_kit_side_fails(cut_inv, spice_text):
    renamed = spice_text.replace(".subckt sg13g2_inv_2 ", ".subckt sg13g2_other ")
    with pytest.raises(KitError, match="kit netlist: no subcircuit sg13g2_inv_2"):
        netlistmod.compare_cut(cut_inv, renamed, "sg13g2_inv_2")

    body = kit_body(spice_text, "sg13g2_inv_2")
    garbled = spice_text.replace(body, body.replace("l=130.00n", "l=130.00mil", 1))
    with pytest.raises(KitError, match=r"kit netlist line \d+: unreadable SPICE number"):
        netlistmod.compare_cut(cut_inv, garbled, "sg13g2_inv_2")

    empty = ".subckt sg13g2_inv_2 Y A VDD VSS\n.ends\n"
    with pytest.raises(KitError, match="kit subcircuit sg13g2_inv_2 holds no devices"):
        netlistmod.compare_cut(empty, empty, "sg13g2_inv_2")


# KIT AND NETLIST STEPS
def test_netlist_step_writes_a_compared_netlist_once(tmp_path, capsys):
    assert cli.main(["--build", str(tmp_path), "kit", "sg13g2_inv_2", "sg13g2_a21oi_1"]) == 0
    assert (tmp_path / "kit" / "header.json").is_file()
    assert not (tmp_path / "netlists").exists()

    assert cli.main(["--build", str(tmp_path), "netlist", "sg13g2_a21oi_1"]) == 0
    netlist = tmp_path / "netlists" / "sg13g2_a21oi_1.sp"
    assert netlist.is_file()
    assert "sg13g2_a21oi_1: written" in capsys.readouterr().out

    # An unchanged cut keeps its file, so make does not measure the cell again
    os.utime(netlist, (1_000_000, 1_000_000))
    assert cli.main(["--build", str(tmp_path), "netlist", "sg13g2_a21oi_1"]) == 0
    assert "sg13g2_a21oi_1: unchanged" in capsys.readouterr().out
    assert netlist.stat().st_mtime == 1_000_000

    assert cli.main(["--build", str(tmp_path), "netlist", "sg13g2_nand2_1"]) == 1
    assert "sg13g2_nand2_1 is not in the kit header" in capsys.readouterr().err


def test_netlist_step_stops_on_a_cutter_fault(tmp_path, capsys, monkeypatch):
    cut_netlist = netlistmod.cut_netlist

    def faulty_cut(spice_path, cell):
        text = cut_netlist(spice_path, cell)
        if cell == "sg13g2_a21oi_1":
            return edit_device(text, "XN1", "l=130.00n", "l=260.00n")
        return text

    assert cli.main(["--build", str(tmp_path), "kit", "sg13g2_inv_2", "sg13g2_a21oi_1"]) == 0
    monkeypatch.setattr(netlistmod, "cut_netlist", faulty_cut)
    assert cli.main(["--build", str(tmp_path), "netlist", "sg13g2_inv_2"]) == 0
    assert cli.main(["--build", str(tmp_path), "netlist", "sg13g2_a21oi_1"]) == 1
    error = capsys.readouterr().err
    assert "etalonlib netlist: error: sg13g2_a21oi_1: " in error
    assert "device XN1: l is 260.00n in the cut, 130.00n in the kit" in error
    assert "Traceback" not in error
    assert not (tmp_path / "netlists" / "sg13g2_a21oi_1.sp").exists()


def test_kit_step_of_a_cell_without_netlist_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(netlistmod, "subckt_text", lambda text, cell: (_ for _ in ()).throw(
        KitError(f"no subcircuit {cell} in the kit netlist")))
    assert cli.main(["--build", str(tmp_path), "kit", "sg13g2_inv_2"]) == 1
    assert "no subcircuit sg13g2_inv_2" in capsys.readouterr().err
    assert not (tmp_path / "kit" / "header.json").exists()


# SPICE NUMBERS
@pytest.mark.parametrize("text, value", [
    ("130.00n", 130e-9), ("1.48u", 1.48e-6), ("2.812e-13", 2.812e-13), ("3e-06", 3e-6), ("1", 1.0),
    ("1.48U", 1.48e-6), ("1MEG", 1e6), ("1m", 1e-3), ("2k", 2e3), ("1g", 1e9), ("1t", 1e12),
    ("5p", 5e-12), ("5f", 5e-15), (".5", 0.5), ("-2.5e+1", -25.0),
])
def test_spice_numbers(text, value):
    assert netlistmod.spice_number(text) == pytest.approx(value, rel=1e-15)


@pytest.mark.parametrize("text", ["1mil", "1.5a", "1.12um", "1megohm", "1e", "w1", "1.2.3", "", "n",
                                  "1 u"])
def test_unknown_spice_suffixes_fail(text):
    with pytest.raises(KitError, match="unreadable SPICE number"):
        netlistmod.spice_number(text)
