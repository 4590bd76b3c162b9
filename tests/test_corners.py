import pytest

from jotchar.corners import CornerError, corner_from_header, find_corner, shipped_corners, volts_text

HEADER = "sg13g2_stdcell_typ_1p20V_25C.lib"


def test_header_gives_the_shipped_point(fake_kit):
    corner = corner_from_header(fake_kit / HEADER)
    assert (corner.process, corner.vdd, corner.temp) == ("tt", 1.2, 25.0)
    assert corner.name == "typ_1p20V_25C"
    assert corner.signoff_name == "tt_1p20v_25c"


def test_shipped_corners_read_from_the_kit(fake_kit):
    assert [corner.name for corner in shipped_corners()] == ["typ_1p20V_25C"]
    assert find_corner("tt_1p20v_25c").shipped == fake_kit / HEADER


def test_new_point_is_named_as_the_kit_names_corners(fake_kit):
    corner = find_corner(process="tt", vdd=0.972, temp=85)
    assert corner.shipped is None
    assert corner.name == "typ_0p972V_85C"
    assert corner.signoff_name == "tt_0p972v_85c"
    assert find_corner("typ_0p972V_85C") == corner
    assert find_corner(process="ss", vdd=1.08, temp=-40).name == "slow_1p08V_m40C"


def test_volts_text_keeps_two_decimals():
    assert [volts_text(value) for value in (1.2, 0.972, 1.65, 1.0)] == ["1p20", "0p972", "1p65", "1p00"]


@pytest.mark.parametrize("old, new", [
    ("nom_voltage : 1.2;", ""),
    ("nom_voltage : 1.2;", "nom_voltage : 1.5;"),
    ("library (sg13g2_stdcell_typ_1p20V_25C)", "library (sg13g2_stdcell_nominal)"),
    ("nom_temperature : 25;", "nom_temperature : abc;"),
    ("operating_conditions (sg13g2_stdcell_typ_1p20V_25C) {", "operating_conditions (sg13g2_stdcell_typ_1p20V_25C {"),
])
def test_garbled_header_fails(fake_kit, old, new):
    path = fake_kit / HEADER
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(CornerError):
        corner_from_header(path)


def test_unknown_kit_fails_with_its_name(fake_kit):
    with pytest.raises(CornerError, match="no kit named nokit"):
        shipped_corners(kit="nokit")


def test_unknown_corner_name_fails(fake_kit):
    with pytest.raises(CornerError, match="no corner named"):
        find_corner("typical_hot")


def test_missing_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(CornerError, match="PDK_ROOT"):
        shipped_corners()
