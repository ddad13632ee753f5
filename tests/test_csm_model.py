import pytest

from conftest import ROOT
from etalonlib.csm.build import build_cell
from etalonlib.csm.model import read_model, subckt_name
from etalonlib.spice import Deck, run_deck

IN_VOLTS, OUT_VOLTS = 0.37, 0.81    # off the 50 mV grid on both axes


@pytest.fixture(scope="module")
def inv_2_models(kit, tmp_path_factory):
    arcs = ROOT / "build" / "arcs" / "sg13g2_inv_2.json"
    netlist = ROOT / "build" / "netlists" / "sg13g2_inv_2.sp"
    for path in (arcs, netlist):
        if not path.is_file():
            pytest.fail(f"{path.relative_to(ROOT)} is missing; make lib builds it")
    folder = tmp_path_factory.mktemp("csm") / "sg13g2_inv_2"
    index, decks = build_cell(arcs, netlist, folder, jobs=2)
    assert (len(index), decks) == (2, 4)
    return folder


def output_current(folder, lines):
    text = "\n".join(["* output current of the inverter at one bias point"] + lines
                     + [f"vin in 0 {IN_VOLTS}", f"vout out 0 {OUT_VOLTS}",
                        ".control", "set numdgt=12", "op", "let i_out = i(vout)", "print i_out",
                        "quit", ".endc", ".end"]) + "\n"
    return run_deck(Deck("op", text, ["i_out"]), folder)["i_out"]


def agrees(model, reference):
    return model * reference > 0 and abs(model / reference - 1) <= 0.03


@pytest.fixture(scope="module")
def kit_current(kit, tmp_path_factory):
    lines = [".lib cornerMOSlv.lib mos_tt", f".include {kit['spice']}", ".temp 25",
             "vvdd vdd 0 1.2", "vvss vss 0 0", "xcell out in vdd vss sg13g2_inv_2"]
    return output_current(tmp_path_factory.mktemp("kit_op"), lines)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_model_current_matches_the_kit_netlist(inv_2_models, kit_current, tmp_path, edge):
    folder = inv_2_models / f"A_Y_nostate_{edge}"
    model = read_model(folder / "model.json")
    assert [stage["node"] for stage in model["stages"]] == [None]
    current = output_current(tmp_path, [f".include {folder / 'model.sp'}",
                                        f"xcell in out {subckt_name(model)}"])
    assert kit_current > 1e-5
    assert agrees(current, kit_current), (current, kit_current)


def test_table_source_with_gain_plus_one_fails_the_comparison(inv_2_models, kit_current, tmp_path):
    folder = inv_2_models / "A_Y_nostate_rise"
    text = (folder / "model.sp").read_text()
    assert text.count("gain=-1") == 1
    flipped = tmp_path / "flipped.sp"
    flipped.write_text(text.replace("gain=-1", "gain=1"))
    current = output_current(tmp_path / "run", [f".include {flipped}",
                                                f"xcell in out {subckt_name(read_model(folder / 'model.json'))}"])
    assert not agrees(current, kit_current)
    assert current == pytest.approx(-kit_current, rel=0.03)


# INPUT CHARGE OVER ONE EDGE
# With the output free, the input charges Ci over 1.2 V and Cm over 2.4 V. A factor of 2 on either
# capacitance, or Ci and Cm swapped, takes the charge more than 10 % from the kit's.
RAMPS = {"rise": "pwl(0 0 100p 0 200p 1.2)", "fall": "pwl(0 1.2 100p 1.2 200p 0)"}


def input_charge(folder, lines, edge):
    text = "\n".join(["* input charge over one edge"] + lines
                     + [f"vin in 0 {RAMPS[edge]}", ".tran 1p 2n", ".meas tran qin integ i(vin) from=50p to=2n",
                        ".control", "run", "quit", ".endc", ".end"]) + "\n"
    return run_deck(Deck("charge", text, ["qin"]), folder)["qin"]


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_input_charge_matches_the_kit_netlist(inv_2_models, kit, tmp_path, edge):
    folder = inv_2_models / f"A_Y_nostate_{edge}"
    model = read_model(folder / "model.json")
    reference = input_charge(tmp_path / "kit", [".lib cornerMOSlv.lib mos_tt", f".include {kit['spice']}", ".temp 25",
                                                "vvdd vdd 0 1.2", "vvss vss 0 0",
                                                "xcell out in vdd vss sg13g2_inv_2"], edge)
    charge = input_charge(tmp_path / "csm", [f".include {folder / 'model.sp'}",
                                             f"xcell in out {subckt_name(model)}"], edge)
    assert abs(reference) > 5e-15
    assert charge * reference > 0 and abs(charge / reference - 1) <= 0.05, (charge, reference)
