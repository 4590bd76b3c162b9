import pytest

from jotchar.verify_constraint import (RELAXED_DATA_SLEW, RELAXED_LEAD, block, observation_window, passes,
                                       relaxed_delay, run_blocks)

from conftest import searched_entries

CELL = "sg13g2_dlhq_1"
DATA_SLEW, CLOCK_SLEW = 0.51636, 0.0186
MARGIN_PS = 3.0
PUSHOUT = 0.2
TABLES = [("D", "setup_falling", "rise_constraint"), ("D", "setup_falling", "fall_constraint"),
          ("D", "hold_falling", "rise_constraint"), ("D", "hold_falling", "fall_constraint")]
KINDS = {"setup_falling": "setup", "hold_falling": "hold"}
SENSES = {"rise_constraint": "rise", "fall_constraint": "fall"}


@pytest.fixture(scope="module")
def searched(tmp_path_factory):
    """One entry of each dlhq_1 table from the characterisation decks at 1.2 V under f = 0.2."""
    build = tmp_path_factory.mktemp("build")
    corner, values = searched_entries(build, CELL, [(arc, PUSHOUT) for arc in TABLES], (DATA_SLEW, CLOCK_SLEW))
    return build, corner, {arc: value for (arc, _), value in values.items()}


def plain(build, corner, trials):
    """Plain transients from verify's own deck: (timing type, table, offset in ps) gives (passes, relaxed delay)."""
    senses = sorted({SENSES[table] for _, table, _ in trials})
    blocks = [block(CELL, corner, "setup", sense, DATA_SLEW * 1e-9 / 0.6 + RELAXED_LEAD, DATA_SLEW, RELAXED_DATA_SLEW,
                    f"relaxed D to Q {sense}", "relaxed", f"latch_{sense}", number)
              for number, sense in enumerate(senses)]
    relaxed = dict(zip(senses, (relaxed_delay(one) for one in run_blocks(build / "relaxed", corner, blocks, 2))))
    blocks = []
    for number, (timing_type, table, offset) in enumerate(trials):
        kind, sense = KINDS[timing_type], SENSES[table]
        lead = offset * 1e-12 if kind == "setup" else -offset * 1e-12
        blocks.append(block(CELL, corner, kind, sense, lead, DATA_SLEW, CLOCK_SLEW, f"trial {number}",
                            f"D:{timing_type}", table, number, observation_window(relaxed[sense])))
    answers = run_blocks(build / f"trials_{len(trials)}", corner, blocks, 2)
    verdicts = []
    for answer, (timing_type, table, _) in zip(answers, trials):
        criterion = PUSHOUT if KINDS[timing_type] == "setup" else None
        verdicts.append(passes(answer, relaxed[SENSES[table]], criterion))
    return verdicts


def test_plain_transients_fail_3_ps_short_and_pass_3_ps_over(searched):
    build, corner, values = searched
    trials = [(timing_type, table, values[(pin, timing_type, table)] + side * MARGIN_PS)
              for pin, timing_type, table in TABLES for side in (-1, 1)]
    for (timing_type, table, offset), verdict in zip(trials, plain(build, corner, trials)):
        over = offset > values[("D", timing_type, table)]
        assert verdict == over, (timing_type, table, "+3 ps" if over else "-3 ps")


def test_setup_and_hold_of_a_latch_lie_far_enough_apart_to_catch_a_swap(searched):
    # a swap of setup and hold, or of the two data edges of setup, moves a table by more than the +-3 ps bound
    _, _, values = searched
    for table in ("rise_constraint", "fall_constraint"):
        assert abs(values[("D", "setup_falling", table)] - values[("D", "hold_falling", table)]) > 2 * MARGIN_PS
    assert abs(values[("D", "setup_falling", "rise_constraint")]
               - values[("D", "setup_falling", "fall_constraint")]) > 2 * MARGIN_PS
