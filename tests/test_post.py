# ---------------------------------------------------------------------------
# test_post.py            deck post scripts refuse lost operating points
# ---------------------------------------------------------------------------

from cherect import post


def test_fallback_in_deck_log_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "run.log").write_text("Warning: gmin stepping failed\nWarning: source stepping failed\n"
                                      "Note: Transient op started\n")
    assert post.main(["idle"]) == 1
    assert "fell back" in capsys.readouterr().err


def test_missing_deck_log_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["idle"]) == 1
