import json

from etalonlib.cli import count_decks, main


def test_deck_totals_per_stage(tmp_path, capsys):
    count_decks(tmp_path, "measure", "sg13g2_inv_2", 10, 1)
    count_decks(tmp_path, "measure", "sg13g2_nand2_1", 20, 0)
    count_decks(tmp_path, "pincap", "sg13g2_inv_2", 2, timed=False)
    for name in ("measure.sg13g2_inv_2", "measure.sg13g2_nand2_1"):
        path = tmp_path / "decks" / f"{name}.json"
        path.write_text(json.dumps(dict(json.loads(path.read_text()), seconds=12.5)))
    capsys.readouterr()

    assert main(["--build", str(tmp_path), "decks"]) == 0
    out = capsys.readouterr().out
    assert "ngspice decks, measure: 30, of them settle repeats: 1, 25 s wall time" in out
    assert "ngspice decks, pincap: 2, of them settle repeats: 0, run in the measure pool" in out


def test_garbled_or_missing_deck_counts_fail(tmp_path, capsys):
    assert main(["--build", str(tmp_path), "decks"]) == 1
    assert "no deck counts" in capsys.readouterr().err

    count_decks(tmp_path, "unseen", "all", 8, 0)
    path = tmp_path / "decks" / "unseen.all.json"
    path.write_text(json.dumps(dict(json.loads(path.read_text()), decks="eight")))
    assert main(["--build", str(tmp_path), "decks"]) == 1
    assert "garbled deck count" in capsys.readouterr().err
