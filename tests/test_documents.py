"""Document check tests."""

from etlay import documents


def test_check_passes_numbers_within_one_percent_and_other_runs():
    committed = "Figures of: run A.\n   * - 3622 / 4364 = 0.83\n"
    assert documents.differences(committed, "Figures of: run B.\n   * - 3650 / 4364 = 0.83\n") == []


def test_check_finds_a_number_just_past_one_percent():
    committed = "   * - 3622 / 4364 = 0.83\n"
    assert documents.differences(committed, "   * - 3660 / 4364 = 0.83\n") == ["line 1: 3622 against 3660"]
    assert documents.differences("   * - 3660\n", "   * - 3622\n") == ["line 1: 3660 against 3622"]


def test_check_finds_changed_words_and_lines():
    assert documents.differences("kit gate sd1\n", "kit gate buf\n")
    assert documents.differences("a\n", "a\nb\n")


def test_check_of_a_missing_document_fails(tmp_path):
    assert documents.emit(tmp_path / "none.rst", "text\n", True) == ["%s does not exist" % (tmp_path / "none.rst")]
