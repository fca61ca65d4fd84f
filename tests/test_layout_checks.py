import shutil
from pathlib import Path

import klayout.db as db
import pytest

from coincidencetiler import kits
from coincidencetiler.checks import mim, npc

ROOT = Path(__file__).resolve().parents[1]

# each of the project's layout checks with its kit, the kit's name in a sign-off configuration, what it measures
# and a built cell that holds it
CHECKS = [(mim, "sg13g2", "ihp-sg13g2", "a MIM"), (npc, "sky130", "sky130", "a poly contact")]
BUILT = {"mim": "ct_mim_pair", "npc": "ct_arbiter"}
IDS = ["mim", "npc"]


def write(tmp_path, kit, cell="cell", extra_top=None):
    layout = db.Layout()
    layout.dbu = 0.001
    for name in [cell] + ([extra_top] if extra_top else []):
        layout.create_cell(name).shapes(layout.layer(*kit.layer("metal1"))).insert(db.Box(0, 0, 500, 500))
    path = tmp_path / f"{cell}.gds"
    layout.write(str(path))
    return path


def config(tmp_path, text):
    path = tmp_path / "config.toml"
    path.write_text(text)
    return path


@pytest.mark.parametrize("check, kit_name, signoff_kit, thing", CHECKS, ids=IDS)
def test_a_missing_gds_fails(tmp_path, check, kit_name, signoff_kit, thing):
    with pytest.raises(check.CheckError, match="is missing"):
        check.measure(kits.load(kit_name), tmp_path / "none.gds", "cell")


@pytest.mark.parametrize("check, kit_name, signoff_kit, thing", CHECKS, ids=IDS)
@pytest.mark.parametrize("content", [b"", b"not a GDS file\n", b"\x00\x06\x00\x02\x02\x58\x00\x1c\x01\x02"],
                         ids=["empty", "text", "cut_off"])
def test_an_unreadable_gds_fails(tmp_path, check, kit_name, signoff_kit, thing, content):
    path = tmp_path / "cell.gds"
    path.write_bytes(content)
    with pytest.raises(check.CheckError, match="can't be read|holds the top cells"):
        check.measure(kits.load(kit_name), path, "cell")


@pytest.mark.parametrize("check, kit_name, signoff_kit, thing", CHECKS, ids=IDS)
def test_a_gds_of_another_cell_or_two_tops_fails(tmp_path, check, kit_name, signoff_kit, thing):
    kit = kits.load(kit_name)
    with pytest.raises(check.CheckError, match=r"holds the top cells \['other'\]"):
        check.measure(kit, write(tmp_path, kit, cell="other"), "cell")
    with pytest.raises(check.CheckError, match="holds the top cells"):
        check.measure(kit, write(tmp_path, kit, extra_top="spare"), "cell")


@pytest.mark.parametrize("check, kit_name, signoff_kit, thing", CHECKS, ids=IDS)
def test_a_configuration_that_cant_serve_fails(tmp_path, check, kit_name, signoff_kit, thing):
    with pytest.raises(check.CheckError, match="can't read the configuration"):
        check.run(tmp_path / "none.toml")
    with pytest.raises(check.CheckError, match="not valid TOML"):
        check.run(config(tmp_path, "kit = \n"))
    with pytest.raises(check.CheckError, match="names the kit 'nokit'"):
        check.run(config(tmp_path, 'kit = "nokit"\n[library]\ncells = ["cell"]\nlayout = "{cell}.gds"\n'))
    with pytest.raises(check.CheckError, match="lists no \\[library\\] cells"):
        check.run(config(tmp_path, f'kit = "{signoff_kit}"\n'))
    library = f'kit = "{signoff_kit}"\n[library]\ncells = ["cell"]\nlayout = "{tmp_path}/{{cell}}.gds"\n'
    with pytest.raises(check.CheckError, match="is missing"):
        check.run(config(tmp_path, library))
    write(tmp_path, kits.load(kit_name))
    with pytest.raises(check.CheckError, match=f"holds {thing}, so nothing was measured"):
        check.run(config(tmp_path, library))
    assert check.main([str(tmp_path / "none.toml")]) == 2


@pytest.mark.parametrize("check, kit_name, signoff_kit, thing", CHECKS, ids=IDS)
def test_main_exits_by_its_verdict(tmp_path, capsys, monkeypatch, check, kit_name, signoff_kit, thing):
    cell = BUILT[check.__name__.rsplit(".", 1)[-1]]
    shutil.copy(ROOT / "build" / kit_name / f"{cell}.gds", tmp_path / f"{cell}.gds")
    path = config(tmp_path, f'kit = "{signoff_kit}"\n[library]\ncells = ["{cell}"]\nlayout = "{tmp_path}/{{cell}}.gds"\n')
    assert check.main([str(path)]) == 0
    monkeypatch.setattr(check, "judge", lambda kit, figures: ["a planted fault"])
    assert check.main([str(path)]) == 1
    assert f"  {cell}: a planted fault" in capsys.readouterr().out
