"""The pending list reader and its callers."""

from pathlib import Path

import pytest

from rudas import agedgate, cli, pending
from rudas.pending import PendingError, Row

ROOT = Path(__file__).resolve().parent.parent


def written(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return path


def test_comments_and_blank_lines_are_skipped(tmp_path):
    path = written(tmp_path, "# header\n\ncorner/ff    fresh ff not built\n# derate/sdc in a comment\n"
                             "   \nderate/sdc   misses\n")
    assert pending.read(path) == [Row("corner/ff", "fresh ff not built", 3), Row("derate/sdc", "misses", 6)]
    assert pending.keys(path) == ["corner/ff", "derate/sdc"]


def test_missing_list_fails(tmp_path):
    with pytest.raises(PendingError, match="does not exist"):
        pending.read(tmp_path / "none")


def test_row_with_no_reason_fails(tmp_path):
    with pytest.raises(PendingError, match=r"pending:2: corner/ss has no reason"):
        pending.read(written(tmp_path, "corner/ff  not built\ncorner/ss   \n"))


def test_indented_continuation_fails(tmp_path):
    with pytest.raises(PendingError, match=r"pending:2: an indented line"):
        pending.read(written(tmp_path, "derate/sdc  the check misses on 4 paths,\n    so the SDC is held back\n"))


def test_key_twice_fails(tmp_path):
    with pytest.raises(PendingError, match=r"pending:3: corner/ff is listed a second time \(first at line 1\)"):
        pending.read(written(tmp_path, "corner/ff  not built\ncorner/ss  not built\ncorner/ff  again\n"))


def test_key_of_the_wrong_form_fails(tmp_path):
    with pytest.raises(PendingError, match=r"pending:1: 'corner' is no key"):
        pending.read(written(tmp_path, "corner ff not built\n"))


def test_committed_list_reads():
    rows = pending.read(ROOT / "signoff" / "pending")
    assert rows and all(row.reason for row in rows)
    assert "release/next" in pending.keys(ROOT / "signoff" / "pending")


def test_monotone_check_with_a_missing_list_fails(tmp_path):
    # The list is read before the model and runs, so neither needs to exist.
    with pytest.raises(PendingError, match="does not exist"):
        agedgate.main_monotone("DFFHQNx2_ASAP7_75t_R", "tt", tmp_path / "model.json", [], tmp_path / "none")


def test_arcs_with_a_missing_list_fails(tmp_path, capsys):
    assert cli.main(["arcs", "--liberty", str(tmp_path / "x.lib"), "--pending", str(tmp_path / "none")]) == 2
    assert f"{tmp_path / 'none'} does not exist" in capsys.readouterr().err


@pytest.mark.parametrize("misses, listed, fails, message", [
    (["a"], False, True, "1 ends miss and signoff/pending has no side/x row"),
    (["a"], True, False, "1 ends miss; side/x is listed in signoff/pending"),
    ([], True, True, "every end passes but signoff/pending still lists side/x"),
    ([], False, False, "every end passes"),
])
def test_verdict_of_a_listed_check(misses, listed, fails, message):
    assert pending.verdict(misses, listed, "side/x", f"{len(misses)} ends miss", "every end passes") == (fails, message)


def test_listed_reads_the_keys_not_the_reasons(tmp_path):
    path = written(tmp_path, "corner/ff   side/x is named only here\n")
    assert pending.listed(path, "corner/ff") and not pending.listed(path, "side/x")
    with pytest.raises(PendingError, match="does not exist"):
        pending.listed(tmp_path / "none", "corner/ff")
