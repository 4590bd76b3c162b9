import pytest

from jotchar.verify_constraint import (block, observation_window, passes, relaxed_delay, run_blocks,
                                       RELAXED_DATA_SLEW, RELAXED_LEAD)

from conftest import searched_entries

CELL = "sg13g2_dfrbp_1"
DATA_SLEW, CLOCK_SLEW = 0.51636, 0.0186
MARGIN_PS = 3.0
PUSHOUT = 0.2
TABLES = [("D", "setup_rising", "rise_constraint"), ("D", "setup_rising", "fall_constraint"),
          ("D", "hold_rising", "rise_constraint"), ("D", "hold_rising", "fall_constraint")]
KINDS = {"setup_rising": "setup", "hold_rising": "hold"}
SENSES = {"rise_constraint": "rise", "fall_constraint": "fall"}


@pytest.fixture(scope="module")
def searched(tmp_path_factory):
    """One entry of each table from the characterisation decks at 1.2 V, under f = 0.2 and under capture alone."""
    build = tmp_path_factory.mktemp("build")
    runs = [(arc, PUSHOUT) for arc in TABLES] + [(TABLES[0], None), (TABLES[2], None)]
    corner, values = searched_entries(build, CELL, runs, (DATA_SLEW, CLOCK_SLEW))
    return build, corner, values


def plain(build, corner, trials):
    """Plain transients from verify's own deck: (timing type, table, offset in ps) gives (captured, delay, relaxed)."""
    kinds = sorted({(KINDS[timing_type], SENSES[table]) for timing_type, table, _ in trials})
    lead = RELAXED_DATA_SLEW * 1e-9 / 0.6 + RELAXED_LEAD
    blocks = [block(CELL, corner, kind, sense, lead if kind == "setup" else -lead, RELAXED_DATA_SLEW, CLOCK_SLEW,
                    f"relaxed {kind} {sense}", "relaxed", f"{kind}_{sense}", number)
              for number, (kind, sense) in enumerate(kinds)]
    relaxed = dict(zip(kinds, (relaxed_delay(one) for one in run_blocks(build / "relaxed", corner, blocks, 2))))
    blocks = []
    for number, (timing_type, table, offset) in enumerate(trials):
        kind, sense = KINDS[timing_type], SENSES[table]
        lead = offset * 1e-12 if kind == "setup" else -offset * 1e-12
        blocks.append(block(CELL, corner, kind, sense, lead, DATA_SLEW, CLOCK_SLEW, f"trial {number}",
                            f"D:{timing_type}", table, number, observation_window(relaxed[(kind, sense)])))
    answers = run_blocks(build / f"trials_{len(trials)}", corner, blocks, 2)
    return [(*answer, relaxed[(KINDS[t], SENSES[table])]) for answer, (t, table, _) in zip(answers, trials)]


def test_plain_transients_fail_3_ps_short_and_pass_3_ps_over(searched):
    build, corner, values = searched
    trials = [(timing_type, table, values[((pin, timing_type, table), PUSHOUT)] + side * MARGIN_PS)
              for pin, timing_type, table in TABLES for side in (-1, 1)]
    for (timing_type, table, offset), (captured, delay, relaxed) in zip(trials, plain(build, corner, trials)):
        side = "+3 ps" if offset > values[(("D", timing_type, table), PUSHOUT)] else "-3 ps"
        assert passes((captured, delay), relaxed, PUSHOUT) == (side == "+3 ps"), (timing_type, table, side)


def test_swapped_edge_or_swapped_setup_and_hold_would_be_caught(searched):
    # The +-3 ps check can only catch a swap if the swapped values lie more than 6 ps apart. Hold of the two data
    # edges lies within about 1 ps here (as in the kit's tables), so an edge swap of hold cannot show at this point.
    _, _, values = searched
    pushout = {arc[1:]: value for (arc, pushout), value in values.items() if pushout == PUSHOUT}
    assert abs(pushout[("setup_rising", "rise_constraint")] - pushout[("setup_rising", "fall_constraint")]) > 2 * MARGIN_PS
    for table in ("rise_constraint", "fall_constraint"):
        assert abs(pushout[("setup_rising", table)] - pushout[("hold_rising", table)]) > 2 * MARGIN_PS


def test_capture_alone_gives_the_capture_boundary_and_the_pushout_value_lies_past_it(searched):
    build, corner, values = searched
    capture = values[(TABLES[0], None)]
    pushout = values[(TABLES[0], PUSHOUT)]
    assert pushout > capture + MARGIN_PS
    trials = [("setup_rising", "rise_constraint", capture - MARGIN_PS),
              ("setup_rising", "rise_constraint", capture + MARGIN_PS),
              ("setup_rising", "rise_constraint", pushout)]
    (short, _, _), (over, _, _), (at_pushout, delay, relaxed) = plain(build, corner, trials)
    assert (short, over, at_pushout) == (False, True, True)
    # captured there, and within the pushout limit as well
    assert delay <= (1 + PUSHOUT) * relaxed


def test_hold_from_the_complement_is_not_minus_setup(searched):
    # With Q starting at the complement of the stored value, the two experiments fail together over a window
    build, corner, values = searched
    setup = values[(TABLES[0], None)]
    hold = values[(TABLES[2], None)]
    assert setup + hold >= 20.0, (setup, hold)
    trials = [("hold_rising", "rise_constraint", hold - MARGIN_PS), ("hold_rising", "rise_constraint", hold + MARGIN_PS)]
    (short, _, _), (over, _, _) = plain(build, corner, trials)
    assert (short, over) == (False, True)
