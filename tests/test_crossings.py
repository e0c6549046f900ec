import tomllib
from pathlib import Path

import pytest

from itaki import crossings

ROOT = Path(__file__).resolve().parent.parent
PARAMS = "params = { vcm = 0.55, rsrc = 50, ftone = 30e6 }"
LIMITS = f"""
kind = "models"

[[corner]]
name = "tt_1v80_27"
process = "tt"
vdd = 1.80
temp = 27
{PARAMS}

[[corner]]
name = "ss_1v62_m40"
process = "ss"
vdd = 1.62
temp = -40
res = "high"
cap = "high"
{PARAMS}

[[corner]]
name = "ff_1v98_125"
process = "ff"
vdd = 1.98
temp = 125
res = "low"
cap = "low"
{PARAMS}
"""


def project(tmp_path, limits=LIMITS):
    (tmp_path / "limits.toml").write_text(limits)
    config = tmp_path / "config.toml"
    config.write_text(f'include = "{tmp_path / "limits.toml"}"\n\n[[bench]]\nname = "filter_ac"\ndeck = "x.sp"\n')
    return config


def written(tmp_path):
    output = tmp_path / "out" / "config.toml"
    crossings.write(project(tmp_path), output)
    return tomllib.loads(output.read_text())


def test_crossing_corners(tmp_path):
    corners = {corner["name"]: corner for corner in written(tmp_path)["corner"]}
    expected = {
        "ss_1v98_m40": ("ss", 1.98, -40, "high", "high"),
        "ff_1v62_125": ("ff", 1.62, 125, "low", "low"),
        "ss_1v62_m40_rclow": ("ss", 1.62, -40, "low", "low"),
        "ff_1v98_125_rchigh": ("ff", 1.98, 125, "high", "high"),
    }
    for name, (process, vdd, temp, res, cap) in expected.items():
        corner = corners[name]
        assert (corner["process"], corner["vdd"], corner["temp"], corner["res"], corner["cap"]) == (
            process, vdd, temp, res, cap)
        assert corner["params"] == {"vcm": 0.55, "rsrc": 50, "ftone": 30e6}


def test_configuration_is_kept_and_the_locked_corners_are_not_repeated(tmp_path):
    data = written(tmp_path)
    assert data["bench"] == [{"name": "filter_ac", "deck": "x.sp"}]
    assert [corner["name"] for corner in data["corner"]] == list(crossings.CROSSINGS)


def test_project_configuration(tmp_path, monkeypatch, capsys):
    # the include path is relative to the project root
    monkeypatch.chdir(ROOT)
    output = tmp_path / "itaki.toml"
    assert crossings.main(["signoff/itaki.toml", str(output)]) == 0
    assert capsys.readouterr().out.split() == list(crossings.CROSSINGS)
    data = tomllib.loads(output.read_text())
    assert [corner["name"] for corner in data["corner"]] == list(crossings.CROSSINGS)
    assert data["include"] == "signoff/itaki.limits.toml"


@pytest.mark.parametrize("limits", [
    LIMITS.replace('name = "ss_1v62_m40"', 'name = "ss_cold"'),
    LIMITS.replace('name = "ff_1v98_125"', 'name = "ff_fast"'),
    'kind = "models"\n',
    "kind = \n",
])
def test_missing_or_garbled_corners_fail(tmp_path, limits):
    with pytest.raises(crossings.CrossingError):
        crossings.write(project(tmp_path, limits), tmp_path / "out.toml")
    assert not (tmp_path / "out.toml").exists()


def test_missing_configuration_fails(tmp_path, capsys):
    assert crossings.main([str(tmp_path / "none.toml"), str(tmp_path / "out.toml")]) == 1
    assert "crossings:" in capsys.readouterr().err
