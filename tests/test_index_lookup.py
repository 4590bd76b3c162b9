import re
import subprocess

import numpy
import pytest
from liberty.parser import parse_liberty
from liberty.types import select_cell, select_pin

from jotchar.interpolate import lookup

from conftest import CASES

# a refined table of a whole library, kept as written (its first lines say where it comes from)
RELEASE = CASES / "lookup_sample.lib"


def setup_table(text, edge):
    """index_1, index_2 and values of dfrbp_1's D setup_rising table of one edge."""
    pin = select_pin(select_cell(parse_liberty(text[text.index("*/") + 2:]), "sg13g2_dfrbp_1"), "D")
    [timing] = [group for group in pin.get_groups("timing") if str(group["timing_type"]) == "setup_rising"]
    [table] = timing.get_groups(f"{edge}_constraint")
    return [numpy.asarray(table.get_array(name), dtype=float).ravel().tolist() for name in ("index_1", "index_2")] + \
        [numpy.asarray(table.get_array("values"), dtype=float).tolist()]


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_opensta_looks_up_a_table_with_its_own_index_as_we_do(tmp_path, edge):
    index_1, index_2, values = setup_table(RELEASE.read_text(), edge)
    assert index_1 != index_2 or len(index_1) > 13  # the table carries an index of its own
    # off the grid on both axes: the data slew in the last interval, the clock slew in an inner one
    data = (index_1[-2] * index_1[-1]) ** 0.5
    clock = (index_2[3] * index_2[4]) ** 0.5
    script = tmp_path / "lookup.tcl"
    script.write_text(f"""read_liberty {RELEASE}
read_verilog {CASES / 'setup_lookup.v'}
link_design setup_lookup
create_clock -name clk -period 10 [get_ports clk]
set_clock_transition {clock} [get_clocks clk]
set_input_transition {data} [get_ports d]
set_input_delay 0 -clock clk [get_ports d]
report_checks -{edge}_to ff/D -path_delay max -format full -digits 6
""")
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True,
                          timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    found = re.search(r"^\s*(-?[0-9.]+)\s+[-0-9.]+\s+library setup time", done.stdout, re.M)
    assert found, done.stdout
    # OpenSTA prints the setup time with its sign turned, as time taken from the required time
    assert -float(found[1]) == pytest.approx(lookup(index_1, index_2, values, data, clock), abs=2e-6)
    # the axes swapped would look up something else, so the agreement above tells them apart
    swapped = lookup(index_2, index_1, numpy.transpose(values).tolist(), data, clock)
    assert abs(swapped - lookup(index_1, index_2, values, data, clock)) > 1e-3
