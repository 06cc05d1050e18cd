# ---------------------------------------------------------------------------
# test_crossings.py       crossing runs: figures, rows and failures
# ---------------------------------------------------------------------------

from cherect import crossings

ROWS = [
    {"name": "low_side", "figure": "pgth.vrise_v", "min": 1.0, "max": 1.6},
    {"name": "fall", "figure": "pgth.vfall_v", "min": 0.9},
    {"name": "other", "figure": "wake.ton_us", "max": 1.0},
    {"name": "typical", "figure": "pgth.vrise_v", "max": 1.4, "corners": ["tt"]},
]


def verdicts(figures, problems=()):
    return {name: (value, verdict) for name, _, value, verdict in crossings.judge("pgth", figures, list(problems), ROWS)}


def test_figures_are_read_from_bench_output():
    text = "pgth tt\nvrise_v = 1.3526\nnoise line = words\nvfall_v = 1.252\n"
    assert crossings.parse(text) == {"vrise_v": 1.3526, "vfall_v": 1.252}


def test_rows_of_other_benches_are_left_out():
    assert set(verdicts({"vrise_v": 1.3, "vfall_v": 1.2})) == {"low_side", "fall", "typical"}


def test_a_window_row_fails_on_either_side():
    assert verdicts({"vrise_v": 1.3, "vfall_v": 1.2})["low_side"][1] == "met"
    assert verdicts({"vrise_v": 0.95, "vfall_v": 1.2})["low_side"][1] == "MISSED"
    assert verdicts({"vrise_v": 1.65, "vfall_v": 1.2})["low_side"][1] == "MISSED"


def test_thresholds_swapped_fail_the_falling_row():
    # a falling threshold read as the rising one and the other way round
    result = verdicts({"vrise_v": 0.85, "vfall_v": 1.35})
    assert result["low_side"][1] == "MISSED"
    assert result["fall"][1] == "met"
    assert verdicts({"vrise_v": 1.35, "vfall_v": 0.85})["fall"][1] == "MISSED"


def test_missing_figure_is_never_met():
    result = verdicts({"vrise_v": 1.3})
    assert result["fall"] == (None, "no figure")
    assert verdicts({}, ["ngspice exit 1"])["low_side"] == (None, "not run")


def test_garbled_output_gives_no_figures():
    assert crossings.parse("vrise_v = 1.3.4\nvfall_v 1.2\n= 3\n") == {}


def test_fallback_and_errors_are_problems():
    log = "Warning: source stepping failed\nNote: Transient op started\n"
    assert crossings.scan(log, 0) == ["operating point fell back to a transient start"]
    assert crossings.scan("doAnalyses: TRAN:  Timestep too small\n", 0)[0].startswith("ngspice")
    assert crossings.scan("all fine\n", 1) == ["ngspice exit 1"]
    assert crossings.scan("all fine\n", 0) == []


def test_every_crossing_has_its_own_models_and_temperature():
    headers = {crossing.name: crossings.header(crossing) for crossing in crossings.CROSSINGS}
    assert "mos_ss" in headers["slow_fastrc"] and "cap_bcs" in headers["slow_fastrc"]
    assert "mos_ff" in headers["fast_slowrc"] and "res_wcs" in headers["fast_slowrc"]
    assert ".temp 70" in headers["fast_hot_low"] and ".temp 0" in headers["slow_cold"]
    assert len(set(headers.values())) == len(headers)


def test_bench_deck_keeps_its_circuit_behind_the_header():
    lines = crossings.deck_text("clamp_iv")
    assert lines[1:3] == [".include header.spice", ".include cells.spice"]
    includes = [line for line in lines if line.lower().startswith(".include")]
    assert not any("corner.spice" in line or "xschem/" in line for line in includes)
    assert lines[-1] == ".end" and sum(line.strip() == ".end" for line in lines) == 1


def test_row_of_one_corner_is_shown_but_not_failed():
    assert verdicts({"vrise_v": 1.3, "vfall_v": 1.2})["typical"][1] == "met"
    assert verdicts({"vrise_v": 1.45, "vfall_v": 1.2})["typical"][1] == "over, row at tt only"
