import pytest

from jotchar import paths, verify, verify_constraint
from jotchar.cells import delay_arcs, load_cell
from jotchar.cli import main
from jotchar.corners import find_corner
from jotchar.netlists import NetlistError, kit_netlist, other_netlist, subcircuit

CELL = "sg13g2_dfrbp_1"
VERIFY = ["verify", "--corner", "typ_0p972V_85C", "--cells", CELL]


@pytest.fixture
def no_runs(monkeypatch):
    def refuse(*arguments, **options):
        raise AssertionError("a direct run started")
    for module in (verify, verify_constraint, paths):
        monkeypatch.setattr(module, "run_deck", refuse)


def netlist_of(tmp_path, *cells, text=None):
    path = tmp_path / "other.sp"
    kit = kit_netlist().read_text()
    path.write_text(text if text is not None else "".join(subcircuit(kit, cell) for cell in cells))
    return path


def test_missing_netlist_fails_before_any_run(tmp_path, no_runs, capsys):
    assert main(VERIFY + ["--build", str(tmp_path / "build"), "--netlist", str(tmp_path / "none.sp")]) == 1
    assert "none.sp: no such file" in capsys.readouterr().err
    assert not (tmp_path / "build").exists()


def test_netlist_without_the_cell_fails_before_any_run(tmp_path, no_runs, capsys):
    path = netlist_of(tmp_path, "sg13g2_dlhq_1")
    assert main(VERIFY + ["--build", str(tmp_path / "build"), "--netlist", str(path)]) == 1
    assert f"no subcircuit {CELL} in --netlist {path}" in capsys.readouterr().err
    assert not (tmp_path / "build").exists()


def test_netlist_with_other_ports_fails_before_any_run(tmp_path, no_runs, capsys):
    body = subcircuit(kit_netlist().read_text(), CELL)
    header, rest = body.split("\n", 1)
    words = header.split()
    swapped = " ".join(words[:2] + [words[3], words[2]] + words[4:])
    path = netlist_of(tmp_path, text=swapped + "\n" + rest)
    assert main(VERIFY + ["--build", str(tmp_path / "build"), "--netlist", str(path)]) == 1
    assert "has ports" in capsys.readouterr().err


def test_netlist_that_defines_the_cell_twice_fails(tmp_path):
    body = subcircuit(kit_netlist().read_text(), CELL)
    path = netlist_of(tmp_path, text=body + body.replace("l=130.00n", "l=260.00n"))
    with pytest.raises(NetlistError, match=f"defines subcircuit {CELL} 2 times"):
        other_netlist(path, [CELL])


def test_ports_continued_on_plus_lines_are_read_whole(tmp_path):
    body = subcircuit(kit_netlist().read_text(), CELL)
    header, rest = body.split("\n", 1)
    words = header.split()
    continued = " ".join(words[:4]) + "\n+ " + " ".join(words[4:]) + "\n" + rest
    path = netlist_of(tmp_path, text=continued)
    assert other_netlist(path, [CELL]) == path.resolve()
    extra = " ".join(words[:4]) + "\n+ " + " ".join(words[4:]) + "\n+ VNW VPW\n" + rest
    with pytest.raises(NetlistError, match="has ports .* VNW VPW"):
        other_netlist(netlist_of(tmp_path, text=extra), [CELL])


def test_garbled_netlist_fails(tmp_path):
    path = tmp_path / "garbled.sp"
    path.write_bytes(b"\xff\xfe.subckt \x00")
    with pytest.raises(NetlistError, match="cannot be read|no subcircuit"):
        other_netlist(path, [CELL])


def test_timed_design_needs_its_cells_only_without_arcs(tmp_path):
    path = netlist_of(tmp_path, "sg13g2_dlhq_1")
    assert other_netlist(path, ["sg13g2_dlhq_1"]) == path.resolve()
    with pytest.raises(NetlistError, match=f"no subcircuit {CELL}"):
        other_netlist(path, ["sg13g2_dlhq_1", *paths.CELLS])


def test_direct_runs_include_the_other_netlist(tmp_path):
    path = netlist_of(tmp_path, CELL)
    corner = find_corner("typ_0p972V_85C")
    cell = load_cell(CELL)
    folder = verify.write_deck(cell, corner, 0, delay_arcs(cell)[0], tmp_path / "build", netlist=path)
    assert f".include {path}" in (folder / "deck.sp").read_text().splitlines()
    assert folder.is_relative_to(tmp_path / "build" / "verify" / "netlist_other")
    block = verify_constraint.block(CELL, corner, "setup", "rise", 100e-12, 0.0186, 0.0186, "t", "D:setup_rising",
                                    "rise_constraint", 1, 1e-9)
    text = verify_constraint.batch_text(CELL, corner, [block], netlist=path)
    assert f".include {path}" in text.splitlines()
    assert f".include {kit_netlist()}" in verify_constraint.batch_text(CELL, corner, [block]).splitlines()


MISS = {(CELL, "D:setup_rising", "rise_constraint"): "corner point 1: planted"}


@pytest.mark.parametrize("other", [False, True])
def test_a_miss_on_another_netlist_leaves_the_library_and_its_misses_alone(tmp_path, monkeypatch, capsys, other):
    settled = []
    monkeypatch.setattr(verify_constraint, "verify_constraints", lambda *arguments: ([], dict(MISS), set()))
    monkeypatch.setattr(verify, "settle", lambda *arguments: settled.append(arguments) or False)
    options = ["--netlist", str(netlist_of(tmp_path, CELL))] if other else []
    assert main(VERIFY + ["--build", str(tmp_path / "build"), "--arcs", "D:setup_rising:rise"] + options) == 1
    out = capsys.readouterr().out
    assert bool(settled) is not other
    if other:
        assert "miss sg13g2_dfrbp_1 D:setup_rising rise_constraint: corner point 1: planted" in out
        assert "the library is left as it is" in out
        assert not list((tmp_path / "build").rglob("*.misses.json"))
