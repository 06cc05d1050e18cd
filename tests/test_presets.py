# ---------------------------------------------------------------------------
# test_presets.py         record of the searches from shifted presets
# ---------------------------------------------------------------------------

from cherect import presets


def test_record_agrees_and_fails_as_the_runs_say(tmp_path, monkeypatch):
    def run(bench, corner, shift):
        if bench == "rail30":
            return {}, 2, [], "rail: the held currents do not settle in 300 cycles"
        value = 0.236 if shift < 0 else 0.2345
        return {"iout_ua": value}, 21, [("pa1", "156.42 to 157.32 mV")], ""
    monkeypatch.setattr(presets, "run", run)
    record = tmp_path / "presets.txt"
    assert presets.main([str(record)]) == 1
    text = record.read_text()
    assert "tt       sides agree within 0.64%" in text
    assert "held runs 21" in text and "pa1: 156.42 to 157.32 mV" in text
    assert "FAILED: rail: the held currents do not settle" in text
    assert "ss_cold  no figure from both sides" in text


def test_sides_apart_fail(tmp_path, monkeypatch):
    def run(bench, corner, shift):
        return {"iout_ua": 0.2 if shift < 0 else 0.3, "clamp_excess_na": 5.0}, 21, [], ""
    monkeypatch.setattr(presets, "run", run)
    assert presets.main([str(tmp_path / "presets.txt")]) == 1
    assert "more than 5%" in (tmp_path / "presets.txt").read_text()
