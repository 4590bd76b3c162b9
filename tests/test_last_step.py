import json
import re

import pytest

from jotchar.cells import delay_arcs, load_cell
from jotchar.corners import find_corner
from jotchar.ngspice import run_deck
from jotchar.paths import render_deck
from jotchar.plan import plan_delay, plan_table
from jotchar.verify import write_deck

TRAN = re.compile(r"^\s*tran \S+ (\S+)", re.M)


# CLK to Q of dfrbp_1 at fast_1p65V_m40C, 2.5074 ns of clock slew and 39 fF, the eighth slew and fifth load of the
# refined index: its last step falls a sliver short of its stop at 18.3621 ns, and the deck finds it reached
def test_a_transient_whose_last_step_falls_a_sliver_short_stands(tmp_path):
    folder = plan_delay("sg13g2_dfrbp_1", find_corner("fast_1p65V_m40C"), tmp_path, parts=("delay",), points=[(7, 4)])
    text = (folder / "deck.sp").read_text()
    assert "* CLK:Q slew 2.5074 load 0.039\n" in text and "tran 5p 1.83621e-08\n" in text
    expected = json.loads((folder / "plan.json").read_text())["expected"]
    assert len(run_deck(folder, expected=expected).results) == len(expected) == 16
    log = (folder / "ngspice.log").read_text()
    assert "Timestep too small; time = 1.83621e-08" in log
    assert "REACHED CLK:Q 7 4" in log


def checked_after_every_transient(text):
    lines = text.splitlines()
    starts = [number for number, line in enumerate(lines) if line.strip().startswith("tran ")]
    assert starts
    for number in starts:
        following = "\n".join(lines[number + 1:number + 10])
        assert "let m_end" in following and "REACHED" in following, lines[number]


def test_every_deck_checks_that_each_transient_reached_its_stop(tmp_path):
    corner = find_corner("typ_0p972V_85C")
    checked_after_every_transient((plan_delay("sg13g2_dfrbp_1", corner, tmp_path) / "deck.sp").read_text())
    for cell, arc in (("sg13g2_dfrbp_1", ("D", "setup_rising", "rise_constraint")),
                      ("sg13g2_dlhq_1", ("D", "hold_falling", "fall_constraint"))):
        checked_after_every_transient((plan_table(cell, corner, tmp_path, arc, 0.2, at=(0.0186, 0.0186))
                                       / "deck.sp").read_text())
    cell = load_cell("sg13g2_dfrbp_1")
    checked_after_every_transient((write_deck(cell, corner, 0, delay_arcs(cell)[0], tmp_path) / "deck.sp").read_text())
    from jotchar.verify_constraint import batch_text, block
    one = block("sg13g2_dfrbp_1", corner, "setup", "rise", 100e-12, 0.0186, 0.0186, "t", "D:setup_rising",
                "rise_constraint", 1, 1e-9)
    checked_after_every_transient(batch_text("sg13g2_dfrbp_1", corner, [one]))
    render_deck(corner, tmp_path, 0.1)
    checked_after_every_transient((tmp_path / "deck.sp").read_text())
