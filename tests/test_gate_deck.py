import pytest

from jotchar.verify_constraint import (RELAXED_DATA_SLEW, RELAXED_LEAD, block, observation_window, passes,
                                       relaxed_delay, run_blocks, stores_one)

from conftest import searched_entries

CELL = "sg13g2_lgcp_1"
DATA_SLEW, CLOCK_SLEW = 0.0186, 0.0186
MARGIN_PS = 3.0
PUSHOUT = 0.2
TABLES = [("GATE", "setup_rising", "rise_constraint"), ("GATE", "setup_rising", "fall_constraint"),
          ("GATE", "hold_rising", "rise_constraint"), ("GATE", "hold_rising", "fall_constraint")]
KINDS = {"setup_rising": "setup", "hold_rising": "hold"}
SENSES = {"rise_constraint": "rise", "fall_constraint": "fall"}


@pytest.fixture(scope="module")
def searched(tmp_path_factory):
    """One entry of each lgcp_1 table from the characterisation decks at 1.2 V under f = 0.2."""
    build = tmp_path_factory.mktemp("build")
    corner, values = searched_entries(build, CELL, [(arc, PUSHOUT) for arc in TABLES], (DATA_SLEW, CLOCK_SLEW))
    return build, corner, {arc: value for (arc, _), value in values.items()}


def plain(build, corner, trials):
    """Plain transients from verify's own deck: (timing type, table, offset in ps) gives whether each passes, a
    stored 1 judged on a full GCLK pulse within the pushout limit and a stored 0 on GCLK staying low."""
    [relaxed] = run_blocks(build / "relaxed", corner, [block(CELL, corner, "setup", "rise", RELAXED_DATA_SLEW * 1e-9 / 0.6
                                                             + RELAXED_LEAD, RELAXED_DATA_SLEW, CLOCK_SLEW,
                                                             "relaxed CLK to GCLK", "relaxed", "gate_rise", 0)], 2)
    delay = relaxed_delay(relaxed)
    blocks = []
    for number, (timing_type, table, offset) in enumerate(trials):
        kind, sense = KINDS[timing_type], SENSES[table]
        lead = offset * 1e-12 if kind == "setup" else -offset * 1e-12
        blocks.append(block(CELL, corner, kind, sense, lead, DATA_SLEW, CLOCK_SLEW, f"trial {number}",
                            f"GATE:{timing_type}", table, number, observation_window(delay)))
    answers = run_blocks(build / f"trials_{len(trials)}", corner, blocks, 2)
    return [passes(answer, delay, PUSHOUT if stores_one(KINDS[timing_type], SENSES[table]) else None)
            for answer, (timing_type, table, _) in zip(answers, trials)]


def test_plain_transients_fail_3_ps_short_and_pass_3_ps_over(searched):
    build, corner, values = searched
    trials = [(timing_type, table, values[(pin, timing_type, table)] + side * MARGIN_PS)
              for pin, timing_type, table in TABLES for side in (-1, 1)]
    for (timing_type, table, offset), verdict in zip(trials, plain(build, corner, trials)):
        over = offset > values[("GATE", timing_type, table)]
        assert verdict == over, (timing_type, table, "+3 ps" if over else "-3 ps")


def test_the_four_tables_lie_far_enough_apart_to_catch_a_swap(searched):
    # a swap of setup and hold, or of the two edges of the enable, moves a table by more than the +-3 ps bound
    _, _, values = searched
    for table in ("rise_constraint", "fall_constraint"):
        assert abs(values[("GATE", "setup_rising", table)] - values[("GATE", "hold_rising", table)]) > 2 * MARGIN_PS
    for timing_type in ("setup_rising", "hold_rising"):
        assert abs(values[("GATE", timing_type, "rise_constraint")]
                   - values[("GATE", timing_type, "fall_constraint")]) > 2 * MARGIN_PS
