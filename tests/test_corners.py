import pytest

from rxlane import spice


def lib_sections(text):
    return {line.split()[1].rsplit("/", 1)[1]: line.split()[2] for line in text.splitlines() if line.startswith(".lib")}


def test_crossing_header_takes_each_part_from_its_own_entry():
    text = spice.header("fast_slow_passives")
    sections = lib_sections(text)
    assert sections["cornerMOSlv.lib"] == "mos_ff"
    assert sections["cornerRES.lib"] == "res_wcs"
    assert sections["cornerCAP.lib"] == "cap_wcs"
    assert sections["cornerHBT.lib"] == "hbt_bcs"
    assert ".temp -20" in text and ".param vdd=1.26" in text and ".param vcc=2.625" in text


def test_fast_hot_low_pairs_fast_devices_with_heat_and_low_supplies():
    text = spice.header("fast_hot_low")
    assert lib_sections(text)["cornerMOSlv.lib"] == "mos_ff"
    assert ".temp 105" in text and ".param vdd=1.14" in text and ".param vcc=2.375" in text


def test_locked_corners_are_unchanged():
    sections = lib_sections(spice.header("tt"))
    assert sections["cornerMOSlv.lib"] == "mos_tt" and sections["cornerRES.lib"] == "res_typ"
    assert set(spice.corners()) >= {"tt", "slow", "fast", "cold"}


def test_unknown_corner_is_refused():
    with pytest.raises(spice.SimulationError, match="unknown corner"):
        spice.header("nokit_corner")


def test_a_crossing_may_not_rename_a_locked_corner(tmp_path, monkeypatch):
    crossings = tmp_path / "crossings.toml"
    crossings.write_text('[[corner]]\nname = "slow"\nprocess = "ff"\nvdd = 1.26\ntemp = 27\n')
    monkeypatch.setattr(spice, "CROSSINGS", crossings)
    with pytest.raises(spice.SimulationError, match="named twice"):
        spice.corners()
