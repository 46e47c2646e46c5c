import json

from cliffgm import cli


def test_missing_sizing_fails(tmp_path, capsys):
    assert cli.main(["build", "specs/lpf3.yaml", "--out", str(tmp_path), "--sizing", str(tmp_path / "none.json")]) == 1
    assert "no readable sizing" in capsys.readouterr().err


def test_garbled_sizing_fails(tmp_path, capsys):
    path = tmp_path / "sizing.json"
    path.write_text("{not json")
    assert cli.main(["build", "specs/lpf3.yaml", "--out", str(tmp_path), "--sizing", str(path)]) == 1
    assert "no readable sizing" in capsys.readouterr().err


def test_sizing_without_checks_fails(tmp_path, capsys):
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps({"vcm": 1.1, "devices": {}}))
    assert cli.main(["build", "specs/lpf3.yaml", "--out", str(tmp_path), "--sizing", str(path)]) == 1
    assert "holds no" in capsys.readouterr().err
