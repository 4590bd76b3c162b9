import pytest

from jotchar.cli import main
from jotchar.constraint import CriterionError, criterion_tag, criterion_text, parse_pushout


@pytest.mark.parametrize("text, value", [("0.2", 0.2), ("0.05", 0.05), ("0.999", 0.999), ("off", None), ("OFF", None),
                                         (0.2, 0.2)])
def test_pushout_is_read(text, value):
    assert parse_pushout(text) == value


@pytest.mark.parametrize("text", ["-0.2", "0", "0.0", "nan", "inf", "1", "1.5", "", "twenty", "0.2.1"])
def test_pushout_that_is_not_a_fraction_fails(text):
    with pytest.raises(CriterionError, match="--pushout"):
        parse_pushout(text)


def test_criterion_names_the_fraction():
    assert criterion_tag(0.2) == "pushout20" and criterion_tag(0.05) == "pushout5" and criterion_tag(None) == "capture"
    assert "f = 0.2" in criterion_text(0.2) and "capture alone" in criterion_text(None)


@pytest.mark.parametrize("text", ["-0.5", "0", "nan"])
def test_command_refuses_the_fraction_before_planning(tmp_path, capsys, text):
    assert main(["plan", "--build", str(tmp_path), "--corner", "typ_1p20V_25C", f"--pushout={text}"]) == 1
    assert "must be a fraction above 0 and below 1" in capsys.readouterr().err
    assert not (tmp_path / "runs").exists()
