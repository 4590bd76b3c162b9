import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FIXTURES = ROOT / "tests" / "fixtures"
CASES = ROOT / "tests" / "cases"


@pytest.fixture
def fake_kit(tmp_path, monkeypatch):
    """A kit tree holding one shipped Liberty header, under its own PDK_ROOT."""
    folder = tmp_path / "pdk" / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"
    folder.mkdir(parents=True)
    shutil.copyfile(FIXTURES / "sg13g2_stdcell_typ_1p20V_25C.header.lib", folder / "sg13g2_stdcell_typ_1p20V_25C.lib")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    return folder
