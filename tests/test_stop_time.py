import json
import re

import pytest

from jotchar.cells import delay_arcs, load_cell
from jotchar.corners import find_corner
from jotchar.ngspice import run_deck
from jotchar.plan import plan_delay, plan_table
from jotchar.templates import STOP_GRID, whole_stop
from jotchar.verify import write_deck

STOP = re.compile(r"^tran \S+ (\S+)$", re.M)


def whole(value):
    return abs(value / STOP_GRID - round(value / STOP_GRID)) < 1e-6


@pytest.mark.parametrize("seconds, expected", [(18.3621e-9, 18.37e-9), (6.7705e-9, 6.78e-9), (18.37e-9, 18.37e-9),
                                               (18.3600001e-9, 18.37e-9)])
def test_a_stop_is_rounded_up_to_a_whole_10_ps(seconds, expected):
    assert whole_stop(seconds) == pytest.approx(expected, abs=1e-18)


# The transient that failed its last step at 18.3621 ns: CLK to Q of dfrbp_1 at fast_1p65V_m40C, 2.5074 ns of clock
# slew and 39 fF, the eighth slew and fifth load of the refined index. The deck holds every arc at that point.
def test_the_transient_that_failed_at_an_odd_stop_time_runs(tmp_path):
    folder = plan_delay("sg13g2_dfrbp_1", find_corner("fast_1p65V_m40C"), tmp_path, parts=("delay",), points=[(7, 4)])
    text = (folder / "deck.sp").read_text()
    assert "* CLK:Q slew 2.5074 load 0.039\n" in text
    stops = [float(value) for value in STOP.findall(text)]
    assert 18.37e-9 in [pytest.approx(value, abs=1e-18) for value in stops]
    expected = json.loads((folder / "plan.json").read_text())["expected"]
    assert len(run_deck(folder, expected=expected).results) == len(expected) == 16


def test_every_delay_and_charge_transient_stops_on_a_whole_10_ps(tmp_path):
    folder = plan_delay("sg13g2_dfrbp_1", find_corner("typ_0p972V_85C"), tmp_path)
    stops = [float(value) for value in STOP.findall((folder / "deck.sp").read_text())]
    assert len(stops) == 445 and all(whole(value) for value in stops)


def test_every_search_trial_rounds_its_stop_before_its_transient(tmp_path):
    for cell, arc in (("sg13g2_dfrbp_1", ("D", "setup_rising", "rise_constraint")),
                      ("sg13g2_dlhq_1", ("D", "hold_falling", "fall_constraint"))):
        folder = plan_table(cell, find_corner("typ_0p972V_85C"), tmp_path, arc, 0.2, at=(0.0186, 0.0186))
        lines = (folder / "deck.sp").read_text().splitlines()
        trans = [number for number, line in enumerate(lines) if line.strip().startswith("tran ")]
        assert trans
        for number in trans:
            before = [line.strip() for line in lines[number - 8:number]]
            assert "let m_stop = ceil(m_stop / 1e-11 - 1e-6) * 1e-11" in before, (cell, number)


def test_every_verify_transient_stops_on_a_whole_10_ps(tmp_path):
    from jotchar.verify_constraint import block
    cell = load_cell("sg13g2_dfrbp_1")
    corner = find_corner("typ_0p972V_85C")
    folder = write_deck(cell, corner, 0, delay_arcs(cell)[0], tmp_path)
    assert all(whole(float(value)) for value in STOP.findall((folder / "deck.sp").read_text()))
    for kind, lead in (("setup", 123.4567e-12), ("hold", -98.7654e-12)):
        one = block("sg13g2_dfrbp_1", corner, kind, "rise", lead, 0.0186, 0.3333, "t", "D:setup_rising",
                    "rise_constraint", 1, 345.678e-12)
        assert whole(float(one["stop"]))
