import shutil
from pathlib import Path

import pytest

from jotchar.cache import CacheError, cache_key, included_files, spiceinit_parts


@pytest.fixture
def tree(tmp_path):
    models = tmp_path / "models"
    models.mkdir()
    (models / "corner.lib").write_text(".LIB mos_tt\n  .include mod.lib\n.ENDL mos_tt\n")
    (models / "mod.lib").write_text(".include parm.lib\n.model n nmos\n")
    (models / "parm.lib").write_text(".param toxo = 2.2e-9\n")
    (tmp_path / "unrelated.lib").write_text("* not included\n")
    (tmp_path / "device.osdi").write_bytes(b"\x7fELF one")
    (tmp_path / "ngspice").write_bytes(b"\x7fELF binary")
    run = tmp_path / "run"
    run.mkdir()
    (run / ".spiceinit").write_text(
        "* comment with $NOT_SET\n"
        "setcs sourcepath = ( $sourcepath $TREE/models )\n"
        "osdi '$TREE/device.osdi'\n")
    (run / "deck.sp").write_text("* deck\n.lib corner.lib mos_tt\n.include cell.sp\n.end\n")
    (run / "cell.sp").write_text(".subckt cell a b\n.ends\n")
    return tmp_path


def key(tree):
    return cache_key(tree / "run", environment={"TREE": str(tree)}, binary=tree / "ngspice")


def test_includes_are_found_at_any_depth(tree):
    _, osdi, folders = spiceinit_parts((tree / "run" / ".spiceinit").read_text(), {"TREE": str(tree)})
    assert osdi == [tree / "device.osdi"]
    found = included_files(tree / "run" / "deck.sp", folders)
    assert sorted(path.name for _, path in found) == ["cell.sp", "corner.lib", "mod.lib", "parm.lib"]
    assert sorted(name for name, _ in found) == ["cell.sp", "corner.lib", "mod.lib", "parm.lib"]


@pytest.mark.parametrize("changed", ["models/parm.lib", "models/mod.lib", "run/cell.sp", "device.osdi", "ngspice", "run/deck.sp"])
def test_key_follows_every_input(tree, changed):
    before = key(tree)
    path = tree / changed
    path.write_bytes(path.read_bytes() + b"\n* changed\n")
    assert key(tree) != before


def test_key_ignores_files_not_pulled_in(tree):
    before = key(tree)
    (tree / "unrelated.lib").write_text("* changed\n")
    (tree / "run" / "ngspice.log").write_text("a log\n")
    assert key(tree) == before


def test_key_follows_the_expanded_spiceinit(tree):
    before = key(tree)
    other = tree / "other"
    (tree / "models").rename(other)
    other.mkdir(exist_ok=True)
    (tree / "run" / ".spiceinit").write_text((tree / "run" / ".spiceinit").read_text().replace("/models", "/other"))
    assert key(tree) != before


def test_missing_include_or_osdi_fails(tree):
    (tree / "models" / "parm.lib").unlink()
    with pytest.raises(CacheError, match="parm.lib"):
        key(tree)


def test_missing_osdi_fails(tree):
    (tree / "device.osdi").unlink()
    with pytest.raises(CacheError, match="OSDI"):
        key(tree)


def test_unset_variable_fails(tree):
    with pytest.raises(CacheError, match="TREE"):
        cache_key(tree / "run", environment={}, binary=tree / "ngspice")


def test_copied_build_gives_the_same_key(tree, tmp_path):
    # a deck naming its netlist relative to its folder hits the cache from a copy of the build
    build = tree / "build"
    (build / "netlists").mkdir(parents=True)
    (build / "netlists" / "cell.sp").write_text(".subckt cell a b\n.ends\n")
    run = build / "runs" / "one"
    run.mkdir(parents=True)
    (run / ".spiceinit").write_text((tree / "run" / ".spiceinit").read_text())
    (run / "deck.sp").write_text("* deck\n.lib corner.lib mos_tt\n.include ../../netlists/cell.sp\n.end\n")
    before = cache_key(run, environment={"TREE": str(tree)}, binary=tree / "ngspice")
    copy = tmp_path / "elsewhere" / "build"
    shutil.copytree(build, copy)
    assert cache_key(copy / "runs" / "one", environment={"TREE": str(tree)}, binary=tree / "ngspice") == before
    (copy / "netlists" / "cell.sp").write_text(".subckt cell a b c\n.ends\n")
    assert cache_key(copy / "runs" / "one", environment={"TREE": str(tree)}, binary=tree / "ngspice") != before


@pytest.fixture
def osdi_deck(tree):
    """The run's deck loading an OSDI file by a path from its own folder, as ngspice, which runs there, reads it."""
    (tree / "va").mkdir()
    (tree / "va" / "cap.osdi").write_bytes(b"\x7fELF cap")
    deck = tree / "run" / "deck.sp"
    deck.write_text(deck.read_text().replace(".end\n", ".control\npre_osdi ../va/cap.osdi\n.endc\n.end\n"))
    return tree


def test_deck_osdi_hashes_from_any_folder(osdi_deck, monkeypatch):
    monkeypatch.chdir(osdi_deck / "run")
    here = key(osdi_deck)
    for elsewhere in (osdi_deck, osdi_deck / "models"):
        monkeypatch.chdir(elsewhere)
        assert key(osdi_deck) == here


def test_deck_osdi_content_changes_the_key(osdi_deck):
    before = key(osdi_deck)
    (osdi_deck / "va" / "cap.osdi").write_bytes(b"\x7fELF cap, compiled again")
    assert key(osdi_deck) != before


def test_deck_osdi_counts_by_name_not_place(osdi_deck, tmp_path_factory):
    before = key(osdi_deck)
    other = tmp_path_factory.mktemp("moved")
    for part in ("va", "run"):
        shutil.copytree(osdi_deck / part, other / part)
    moved = cache_key(other / "run", environment={"TREE": str(osdi_deck)}, binary=osdi_deck / "ngspice")
    assert moved == before


def test_missing_deck_osdi_fails_naming_it(osdi_deck):
    (osdi_deck / "va" / "cap.osdi").unlink()
    with pytest.raises(CacheError, match=r"OSDI file \.\./va/cap\.osdi"):
        key(osdi_deck)


def test_deck_without_osdi_keeps_its_key(tree):
    # the key of this deck as the cache computed it before deck OSDI files were resolved against the deck's folder
    import hashlib
    from jotchar.cache import file_digest, included_files, spiceinit_parts
    environment = {"TREE": str(tree), "PDK": "ihp-sg13g2"}
    expanded, osdi, folders = spiceinit_parts((tree / "run" / ".spiceinit").read_text(), environment)
    digest = hashlib.sha256()
    digest.update(b"deck\0" + (tree / "run" / "deck.sp").read_text().encode())
    digest.update(b"spiceinit\0" + expanded.encode())
    for path in osdi:
        digest.update(f"osdi\0{path}\0{file_digest(path)}".encode())
    for name, path in included_files(tree / "run" / "deck.sp", folders):
        digest.update(f"include\0{name}\0{file_digest(path)}".encode())
    digest.update(f"ngspice\0{file_digest(tree / 'ngspice')}".encode())
    assert key(tree) == digest.hexdigest()
