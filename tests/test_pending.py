import pytest

from jotchar.pending import PendingError, check, read_rows


def write(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return path


def test_plain_rows_pass(tmp_path):
    path = write(tmp_path, "# comment\n\nplan:cell:sg13g2_dlhq_1   not characterised yet\n"
                           "jotchar:liberty:note   tool: says X, the smallest own check stands in\n")
    assert [key for key, _ in check(path)] == ["plan:cell:sg13g2_dlhq_1", "jotchar:liberty:note"]


@pytest.mark.parametrize("key", ["jotchar:reference", "jotchar:reference:tt_1p20v_25c", "plan:gate:unseen_points",
                                 "plan:gate:paths", "plan:goal:kit_median_error_tt_1p20v_25c_constraints_pct"])
def test_accuracy_gate_row_fails(tmp_path, key):
    with pytest.raises(PendingError, match="accuracy gate"):
        check(write(tmp_path, f"plan:cell:sg13g2_dlhq_1   not built\n{key}   missed\n"))


def test_reason_words_do_not_count_as_gates(tmp_path):
    check(write(tmp_path, "plan:method:charge_steps   the second method, checked like the unseen paths\n"))


@pytest.mark.parametrize("text", ["plan:cell:sg13g2_dlhq_1\n", "plan:a   one\nplan:a   two\n"])
def test_row_without_reason_or_repeated_fails(tmp_path, text):
    with pytest.raises(PendingError):
        read_rows(text)


def test_missing_file_fails(tmp_path):
    with pytest.raises(PendingError, match="missing"):
        check(tmp_path / "pending")
