import pytest

from jotchar.cells import load_cell
from jotchar.corners import find_corner
from jotchar.verify_constraint import Check, block, check_sides, relaxed_key

SCAN = "sg13g2_sdfbbp_1"
CORNER = find_corner("typ_1p20V_25C")


def points(text):
    """A wave as (time, volts) pairs, given to 6 digits, so that times agree within 10 fs at a few ns"""
    numbers = [float(word) for word in text.split()]
    return list(zip(numbers[::2], numbers[1::2]))


def check(arc, table):
    return Check(SCAN, arc, table, "corner", 0, 0.0186, 0.0186, 100.0, 3.0, False)


def test_sce_storing_its_inverse_rises_with_d_high_and_scd_low_held():
    side = load_cell(SCAN).constraint_sides("SCE")[0]
    one = block(SCAN, CORNER, "setup", "rise", 100e-12, 0.05, 0.1, "trial", "SCE:setup_rising", "rise_constraint", 1,
                1e-9, side=side, pin="SCE")
    sce = points(one["waves"]["sce"])
    assert sce[0][1] == 0.0 and sce[-1][1] == 1.2
    # its 50% point 100 ps ahead of the clock's
    assert (sce[-2][0] + sce[-1][0]) / 2 == pytest.approx(float(one["reference"]) - 100e-12, abs=2e-14)
    assert [one["waves"][pin] for pin in ("d", "scd", "set_b")] == ["0 1.2", "0 0", "0 1.2"]
    # the rising SCE stores a 0, so a pulse first stores a 1 and Q must fall
    assert (one["stores_one"], one["edge"], one["starts_high"]) == (False, "fall", True)
    assert len(points(one["waves"]["clk"])) == 7


def test_sce_storing_itself_rises_with_no_pulse_before():
    side = load_cell(SCAN).constraint_sides("SCE")[1]
    one = block(SCAN, CORNER, "setup", "rise", 100e-12, 0.05, 0.1, "trial", "SCE:setup_rising", "rise_constraint", 1,
                1e-9, side=side, pin="SCE")
    assert [one["waves"][pin] for pin in ("d", "scd")] == ["0 0", "0 1.2"]
    assert (one["stores_one"], one["edge"], one["starts_high"]) == (True, "rise", False)
    assert len(points(one["waves"]["clk"])) == 3


def test_a_non_sequential_trial_releases_the_preset_ahead_of_the_clear_by_the_offset():
    side = load_cell(SCAN).non_seq["sides"][2]
    one = block(SCAN, CORNER, "setup", "rise", 50e-12, 0.0186, 0.1, "trial", "SET_B:non_seq_setup_rising",
                "rise_constraint", 1, 1e-9, side=side, pin="SET_B", nonseq=True)
    set_b, reset_b = points(one["waves"]["set_b"]), points(one["waves"]["reset_b"])
    # by hand: the clear's 50% point at 0.5 ns + max(166.7 / 2, 50 + 31 / 2) ps = 0.58333 ns
    clear_mid = 0.58333e-9
    assert (reset_b[1][0] + reset_b[2][0]) / 2 == pytest.approx(clear_mid, abs=2e-14)
    assert (set_b[1][0] + set_b[2][0]) / 2 == pytest.approx(clear_mid - 50e-12, abs=2e-14)
    assert set_b[0][1] == reset_b[0][1] == 0.0
    # CLK held high in this side state, D and the scan pins low
    assert [one["waves"][pin] for pin in ("clk", "d", "scd", "sce")] == ["0 1.2", "0 0", "0 0", "0 0"]
    # setup must leave Q cleared, from the set level of both asserted
    assert (one["stores_one"], one["keep"], one["edge"], one["starts_high"]) == (False, False, "fall", True)
    assert float(one["window_end"]) == pytest.approx(clear_mid + 1e-9, abs=2e-14)


def test_a_non_sequential_hold_keeps_the_set_level():
    one = block(SCAN, CORNER, "hold", "rise", -20e-12, 0.0186, 0.1, "trial", "SET_B:non_seq_hold_rising",
                "rise_constraint", 1, 1e-9, side={"CLK": 0, "D": 1}, pin="SET_B", nonseq=True)
    assert (one["stores_one"], one["keep"], one["starts_high"]) == (True, True, True)
    assert one["waves"]["d"] == "0 1.2"


def test_every_side_state_has_its_own_relaxed_delay():
    cell = load_cell(SCAN)
    sce, nonseq = check("SCE:setup_rising", "rise_constraint"), check("SET_B:non_seq_hold_rising", "rise_constraint")
    assert [number for number, _ in check_sides(cell, sce)] == [0, 1]
    assert [number for number, _ in check_sides(cell, nonseq)] == [0, 1, 2]
    keys = {relaxed_key(sce, "ff", number) for number, _ in check_sides(cell, sce)}
    keys |= {relaxed_key(nonseq, "ff", number) for number, _ in check_sides(cell, nonseq)}
    assert len(keys) == 5
    # a cell with no side states keeps one relaxed delay a kind, edge and clock slew
    plain = Check("sg13g2_dfrbp_1", "D:setup_rising", "rise_constraint", "corner", 0, 0.0186, 0.0186, 100.0, 3.0, False)
    assert check_sides(load_cell("sg13g2_dfrbp_1"), plain) == [(None, None)]
    assert relaxed_key(plain, "ff") == ("sg13g2_dfrbp_1", "setup", "rise", 0.0186, ())
