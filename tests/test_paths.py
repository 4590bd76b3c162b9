from pathlib import Path

import pytest

from jotchar.corners import find_corner
from jotchar.paths import PATH_BOUND_PCT, PathError, PathRecord, check_paths, parse_sta, require_bound

ROOT = Path(__file__).resolve().parent.parent
CORNER = "typ_1p20V_25C"
SPICE_NS = 0.2


def records(rise_pct, fall_pct):
    """Rise and fall records whose STA arrival is off the SPICE delay by the given percentages."""
    return [PathRecord(CORNER, "rise", SPICE_NS * (1 + rise_pct / 100), SPICE_NS),
            PathRecord(CORNER, "fall", SPICE_NS * (1 + fall_pct / 100), SPICE_NS)]


# STA OUTPUT
def test_parse_good_output():
    text = "PATH edge=rise arrival_ns=0.230522\nPATH edge=fall arrival_ns=0.214988\n"
    assert parse_sta(text) == {"rise": 0.230522, "fall": 0.214988}


def test_parse_missing_edge():
    with pytest.raises(PathError, match="fall"):
        parse_sta("PATH edge=rise arrival_ns=0.230522\n")


def test_parse_garbled_number():
    with pytest.raises(PathError, match="not a number"):
        parse_sta("PATH edge=rise arrival_ns=0.23o522\nPATH edge=fall arrival_ns=0.214988\n")


def test_parse_stray_line():
    with pytest.raises(PathError, match="unexpected"):
        parse_sta("Warning: paths.v line 3, module not found\n"
                  "PATH edge=rise arrival_ns=0.230522\nPATH edge=fall arrival_ns=0.214988\n")


# BOUND
@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("sign", [1, -1])
def test_bound_just_inside(edge, sign):
    errors = {"rise": 0.0, "fall": 0.0, edge: sign * (PATH_BOUND_PCT - 0.01)}
    require_bound(records(errors["rise"], errors["fall"]))


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("sign", [1, -1])
def test_bound_just_past(edge, sign):
    errors = {"rise": 0.0, "fall": 0.0, edge: sign * (PATH_BOUND_PCT + 0.01)}
    with pytest.raises(PathError, match=f"{CORNER} {edge}:"):
        require_bound(records(errors["rise"], errors["fall"]))


@pytest.mark.parametrize("rise_pct, fall_pct, worse", [(12.0, 3.0, "rise"), (3.0, -12.0, "fall")])
def test_bound_unequal_edges(rise_pct, fall_pct, worse):
    better = "fall" if worse == "rise" else "rise"
    with pytest.raises(PathError, match=f"{CORNER} {worse}:") as failure:
        require_bound(records(rise_pct, fall_pct))
    assert f"{CORNER} {better}:" not in str(failure.value)


def test_bound_needs_both_edges():
    with pytest.raises(PathError):
        require_bound(records(1.0, 1.0)[:1])


# END TO END
def test_paths_typical(tmp_path):
    corner = find_corner(CORNER)
    library = ROOT / "build" / "lib" / f"{corner.library_name}.lib"
    if not library.is_file():
        pytest.fail(f"{library} is missing: run `jotchar characterise --corner {CORNER}` first")
    found = require_bound(check_paths(corner, tmp_path, library))
    assert [record.edge for record in found] == ["rise", "fall"]
