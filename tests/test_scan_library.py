import subprocess

import pytest
from liberty.parser import parse_liberty

from jotchar.assemble import assemble
from jotchar.corners import find_corner

from conftest import scan_plane_ns, stored_scan_constraints

CELL = "sg13g2_sdfbbp_1"
CORNER = "typ_1p20V_25C"


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    build = tmp_path_factory.mktemp("scan")
    tables = stored_scan_constraints(build, CORNER)
    path = assemble(find_corner(CORNER), [CELL], build, build / "cache", pushout=0.2, arcs=set(tables))
    return path, tables


def timing_groups(path):
    cell = parse_liberty(path.read_text()).get_groups("cell")[0]
    found = {}
    for pin in cell.get_groups("pin"):
        for timing in pin.get_groups("timing"):
            key = (str(pin.args[0]).strip('"'), str(timing["timing_type"]).strip('"'))
            found[key] = (str(timing["related_pin"]).strip('"'), {group.group_name: group for group in timing.groups})
    return found


def test_every_table_stands_on_its_own_pin_with_its_related_pin(written):
    path, tables = written
    found = timing_groups(path)
    assert sorted(found) == sorted({(pin, timing_type) for pin, timing_type, _ in tables})
    assert {key: related for key, (related, _) in found.items() if key[0] == "SET_B"} == \
        {("SET_B", "non_seq_setup_rising"): "RESET_B", ("SET_B", "non_seq_hold_rising"): "RESET_B"}
    assert all(related == "CLK" for (pin, _), (related, _) in found.items() if pin != "SET_B")


def test_the_worse_side_state_is_written_at_every_entry(written):
    path, tables = written
    found = timing_groups(path)
    for number, (pin, timing_type, table) in enumerate(tables):
        group = found[(pin, timing_type)][1][table]
        index_1, index_2 = (group.get_array(name).ravel() for name in ("index_1", "index_2"))
        values = group.get_array("values")
        worse = {"SCE": 0.01, "SET_B": 0.01}.get(pin, 0.0)
        for i1, data in enumerate(index_1):
            for i2, clock in enumerate(index_2):
                if 0.0305 in (round(data, 4), round(clock, 4)):
                    continue  # fitted, never searched
                assert values[i1][i2] == pytest.approx(scan_plane_ns(data, clock) + 0.001 * number + worse, abs=1e-6), \
                    (pin, timing_type, table, data, clock)


def test_the_header_names_the_side_states_and_the_non_sequential_criterion(written):
    text = written[0].read_text()
    assert f"  {CELL} SCE:setup_rising: D=1 SCD=0; D=0 SCD=1" in text
    assert f"  {CELL} SET_B:non_seq_hold_rising: CLK=0 D=0; CLK=0 D=1; CLK=1 D=0" in text
    assert "non-sequential checks of the preset against the clear" in text


def test_opensta_reads_the_sample_and_reports_every_check(written, tmp_path):
    script = tmp_path / "checks.tcl"
    script.write_text(f"read_liberty {written[0]}\nreport_lib_cell [get_lib_cells */{CELL}]\n")
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True,
                          timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "Warning" not in done.stdout + done.stderr
    report = done.stdout[done.stdout.index("Timing arcs"):]
    for pin in ("D", "SCD", "SCE"):
        assert report.count(f" CLK -> {pin}\n  setup\n  ^ -> ^\n  ^ -> v\n") == 1
        assert report.count(f" CLK -> {pin}\n  hold\n  ^ -> ^\n  ^ -> v\n") == 1
    assert report.count(" RESET_B -> SET_B\n  non-sequential setup\n  ^ -> ^\n") == 1
    assert report.count(" RESET_B -> SET_B\n  non-sequential hold\n  ^ -> ^\n") == 1
