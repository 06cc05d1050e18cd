# ---------------------------------------------------------------------------
# test_model.py           Dickson model, its fit and its inputs
# ---------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from cherect import model, modelbench
from cherect.model import Dickson, ModelError, StagePoint

CASES = Path(__file__).resolve().parent / "cases"

# a = 2.4 / 3.0 = 0.8, 1 / (f (C + Cp)) = 1 / (900e6 x 3e-12) = 370.370 Ohm
C = 2.4e-12
CP = 0.6e-12
VTH = 0.1
RS = 100e3


def stage_points(c=C, cp=CP, vth=VTH, rs=RS):
    """Held runs of one stage as the Dickson equation gives them, at lo 0 and 0.3 V."""
    stage = Dickson(vth, rs, c, cp, stages=1)
    return [StagePoint(lo, lo + span, vamp, stage.current(vamp, span))
            for lo in (0.0, 0.3) for span in (0.08, 0.10, 0.12) for vamp in (0.199,)]


# ---------------------------------------------------------------------------
# Dickson case by hand
# ---------------------------------------------------------------------------

def test_dickson_by_hand():
    chain = Dickson(VTH, RS, C, CP)
    # 2N (a Vamp - Vth) = 8 (0.8 x 0.2 - 0.1) = 0.48 V
    assert chain.a == pytest.approx(0.8)
    assert chain.open_circuit(0.2) == pytest.approx(0.48)
    # 2N (Rs + 1 / (f (C + Cp))) = 8 x 100,370.370 = 802,962.96 Ohm
    assert chain.resistance == pytest.approx(802962.96, rel=1e-8)
    # into 0.4 V: 0.08 V / 802,962.96 Ohm = 99.631 nA
    assert chain.current(0.2, 0.4) == pytest.approx(99.631e-9, rel=1e-4)
    assert chain.rail(0.2, 99.631e-9) == pytest.approx(0.4, abs=1e-6)
    # a load equal to the output resistance halves the open-circuit rail
    assert chain.loaded_rail(0.2, 802962.96) == pytest.approx(0.24, rel=1e-6)
    # 0 to 0.24 V on 30 pF: 802,962.96 x 30 pF x ln 2 = 16.697 us
    assert chain.charging_time(0.2, 0.0, 0.24) == pytest.approx(16.697e-6, rel=1e-4)
    assert chain.charging_time(0.2, 0.0, 0.24, capacitance=60e-12) == pytest.approx(33.394e-6, rel=1e-4)
    # 1 uA on 30 pF at 900 MHz: 1e-6 / 0.027 = 37.04 uV
    assert chain.ripple(1e-6) == pytest.approx(37.037e-6, rel=1e-4)


def test_rail_out_of_reach_is_refused():
    with pytest.raises(ModelError):
        Dickson(VTH, RS, C, CP).charging_time(0.2, 0.0, 0.5)


# ---------------------------------------------------------------------------
# Fit on one stage
# ---------------------------------------------------------------------------

def test_fit_recovers_the_stage():
    fitted = model.fit_stage(stage_points(), C, CP)
    assert fitted.vth == pytest.approx(VTH, abs=1e-9)
    assert fitted.rs == pytest.approx(RS, rel=1e-9)
    assert model.residual(fitted, stage_points()) < 1e-15


def place_points(vth, spans, lo, rs=RS):
    stage = Dickson(vth, rs, C, CP, stages=1)
    return [StagePoint(lo, lo + span, 0.199, stage.current(0.199, span)) for span in spans]


def test_fit_places_gives_each_place_and_their_mean():
    # end stage at 90 mV with one run, inner stage at 120 mV with two, one Rs
    places = [(2, place_points(0.09, (0.10,), 0.0)), (2, place_points(0.12, (0.08, 0.10), 0.3))]
    fitted, thresholds = model.fit_places(places, C, CP)
    assert thresholds == pytest.approx([0.09, 0.12], abs=1e-9)
    assert fitted.vth == pytest.approx(0.105, abs=1e-9)
    assert fitted.rs == pytest.approx(RS, rel=1e-9)
    # one place standing for three stages of four moves the mean to it
    fitted, _ = model.fit_places([(1, places[0][1]), (3, places[1][1])], C, CP)
    assert fitted.vth == pytest.approx(0.1125, abs=1e-9)


def test_fit_places_without_a_slope_fails():
    # one run at each place leaves Rs open
    with pytest.raises(ModelError):
        model.fit_places([(2, place_points(0.09, (0.10,), 0.0)), (2, place_points(0.12, (0.10,), 0.3))], C, CP)
    # two runs of one current at the second place leave it open too
    same = place_points(0.12, (0.10,), 0.3)
    with pytest.raises(ModelError):
        model.fit_places([(2, place_points(0.09, (0.10,), 0.0)), (2, same + same)], C, CP)


@pytest.mark.parametrize("weight", [0, -1, float("nan"), None])
def test_fit_places_with_a_garbled_weight_fails(weight):
    with pytest.raises(ModelError):
        model.fit_places([(weight, place_points(0.09, (0.10,), 0.0)), (2, place_points(0.12, (0.08, 0.10), 0.3))],
                         C, CP)


def test_capacitances_from_the_ac_run():
    omega = 2 * math.pi * 900e6
    pumping = C / (C + CP)
    current = 1j * omega * C * (1 - pumping)
    c, cp = model.pumping_capacitances(current, pumping)
    assert c == pytest.approx(C, rel=1e-9)
    assert cp == pytest.approx(CP, rel=1e-9)


def test_recorded_ac_run():
    # tests/cases/model_ac.log: printout of benches/stagefit_ac.sp at tt,
    # drawn stage from its own extraction, lo 0 V, hi 0.1 V, at the tt/0.1
    # preset of stagefit.sp (signoff sim of the model bench, build/signoff/model_tt2)
    current, pumping = modelbench.ac_reading((CASES / "model_ac.log").read_text(), "model_ac.log")
    c, cp = model.pumping_capacitances(current, pumping)
    assert c == pytest.approx(2560.06e-15, rel=1e-4)
    assert cp == pytest.approx(315.22e-15, rel=1e-4)


@pytest.mark.parametrize("wrong", [{"c": 2 * C}, {"cp": 2 * CP}, {"c": C / 2}, {"cp": CP / 2}])
def test_factor_of_two_in_a_capacitance_is_caught(wrong):
    points = stage_points()
    truth = Dickson(VTH, RS, C, CP)
    fitted = model.fit_stage(points, wrong.get("c", C), wrong.get("cp", CP))
    # the stage's own runs still fit, but the threshold moves by more than 10 mV
    assert abs(fitted.vth - VTH) > 10e-3
    # and the rail current at 600 mV into 2.0 V moves by more than the 15 % of the row
    assert model.error_pct(fitted.current(0.6, 2.0), truth.current(0.6, 2.0)) > 15


# ---------------------------------------------------------------------------
# Rest of the chain around one stage
# ---------------------------------------------------------------------------

def ladder_stage(rf_to_hi=1e-12, across=1e-12):
    """Port admittances of a stage of two capacitors: rf to hi, and lo to hi."""
    omega = 2 * math.pi * 900e6
    a, b = rf_to_hi, across
    matrix = 1j * omega * np.array([[a, 0, -a], [0, b, -b], [-a, -b, a + b]])
    return {(port, driven): matrix[row, column] for row, port in enumerate(model.PORTS)
            for column, driven in enumerate(model.PORTS)}


def test_chain_nodes_by_hand():
    # 3 n(j) - n(j-1) - n(j+1) = 1 with n0 = n4 = 0: 4/7, 5/7, 4/7
    matrix = model.port_admittances(ladder_stage())
    assert model.chain_nodes(matrix) == pytest.approx([4 / 7, 5 / 7, 4 / 7], abs=1e-12)
    # two stages: n1 = C / (C + 2 C)
    assert model.chain_nodes(matrix, stages=2) == pytest.approx([1 / 3], abs=1e-12)


def test_surroundings_by_hand():
    matrix = model.port_admittances(ladder_stage())
    # below the top stage of two: rf to n1 through 1 pF, n1 to vss through 1 pF
    below = model.surroundings(matrix, "lo", stages=2)
    assert below.share == pytest.approx(0.5, abs=1e-12)
    assert below.capacitance == pytest.approx(2e-12, rel=1e-12)
    # above the first stage of two: only the second stage's 1 pF to the held rail
    above = model.surroundings(matrix, "hi", stages=2)
    assert abs(above.share) < 1e-12
    assert above.capacitance == pytest.approx(1e-12, rel=1e-12)
    assert above.conductance == pytest.approx(0, abs=1e-18)


def test_recorded_port_admittances():
    # the linear chain of the recorded stage puts n1 ... n3 at the shares that
    # the final core04 run of the extracted chain shows (0.136, 0.178, 0.136)
    matrix = model.port_admittances(modelbench.admittance_reading((CASES / "model_ac.log").read_text(),
                                                                  "model_ac.log"))
    assert [abs(node) for node in model.chain_nodes(matrix)] == pytest.approx([0.136, 0.178, 0.136], abs=2e-3)
    below, above = model.surroundings(matrix, "lo"), model.surroundings(matrix, "hi")
    assert below.capacitance == pytest.approx(951.49e-15, rel=1e-4)
    assert below.share.real == pytest.approx(0.27878, abs=1e-5)
    assert above.capacitance == pytest.approx(774.96e-15, rel=1e-4)
    assert above.share.real == pytest.approx(0.30629, abs=1e-5)


def test_inner_stage_surroundings_by_hand():
    matrix = model.port_admittances(ladder_stage())
    around = modelbench.beside(matrix, 3)
    # stages 1 and 2 below an open n2: 3 n1 - n2 = 1 and 2 n2 - n1 = 1 give
    # n1 = 0.6, n2 = 0.8; with rf grounded n2 sees 1 pF beside 1 pF in series with 2 pF
    assert around["below"].share == pytest.approx(0.8, abs=1e-12)
    assert around["below"].capacitance == pytest.approx(5e-12 / 3, rel=1e-12)
    # stage 4 above n3 with the rail held: its 1 pF lo to hi, no share of the carrier
    assert abs(around["above"].share) < 1e-12
    assert around["above"].capacitance == pytest.approx(1e-12, rel=1e-12)
    assert set(modelbench.beside(matrix, 1)) == {"above"}
    assert set(modelbench.beside(matrix, 4)) == {"below"}


def test_unsymmetric_admittances_fail():
    columns = ladder_stage()
    columns[("lo", "hi")] *= 2
    with pytest.raises(ModelError):
        model.port_admittances(columns)


def test_missing_admittance_fails():
    columns = ladder_stage()
    del columns[("rf", "hi")]
    with pytest.raises(ModelError):
        model.port_admittances(columns)
    with pytest.raises(ModelError):
        model.surroundings(model.port_admittances(ladder_stage()), "rf")


@pytest.mark.parametrize("drop", ["y_hi_hi_im", "y_rf_lo_re"])
def test_garbled_admittance_printout_fails(drop):
    text = (CASES / "model_ac.log").read_text()
    with pytest.raises(ModelError):
        modelbench.admittance_reading("\n".join(line for line in text.splitlines()
                                                if not line.startswith(drop)), "case")
    with pytest.raises(ModelError):
        modelbench.admittance_reading(text.replace(f"{drop} = ", f"{drop} = x"), "case")
    with pytest.raises(ModelError):
        modelbench.admittance_reading(text + f"{drop} = 1e-3\n", "case")


# ---------------------------------------------------------------------------
# Missing and garbled inputs
# ---------------------------------------------------------------------------

def test_too_few_runs_fail():
    with pytest.raises(ModelError):
        model.fit_stage(stage_points()[:2], C, CP)
    with pytest.raises(ModelError):
        model.fit_stage([], C, CP)


def test_runs_of_one_current_fail():
    point = stage_points()[0]
    with pytest.raises(ModelError):
        model.fit_stage([point, point, point], C, CP)


@pytest.mark.parametrize("field", ["lo", "hi", "vamp", "iout"])
@pytest.mark.parametrize("value", [float("nan"), None, "0.1", float("inf")])
def test_garbled_stage_run_fails(field, value):
    values = {"lo": 0.0, "hi": 0.1, "vamp": 0.2, "iout": 1e-6} | {field: value}
    with pytest.raises(ModelError):
        StagePoint(**values)


@pytest.mark.parametrize("c, cp", [(None, CP), (C, None), (float("nan"), CP), (0.0, CP), (C, -1e-15)])
def test_garbled_capacitance_fails(c, cp):
    with pytest.raises(ModelError):
        model.fit_stage(stage_points(), c, cp)


def test_foreign_point_fails():
    with pytest.raises(ModelError):
        model.fit_stage(stage_points() + [(0.0, 0.1, 0.2, 1e-6)], C, CP)


@pytest.mark.parametrize("text", [
    "",
    "i_re = 2.2e-06\ni_im = 1.2e-03\np_re = 9.1e-01\n",
    "i_re = 2.2e-06\ni_im = nonsense\np_re = 9.1e-01\np_im = 9.7e-05\n",
    "i_re = 2.2e-06\ni_re = 2.2e-06\ni_im = 1.2e-03\np_re = 9.1e-01\np_im = 9.7e-05\n",
])
def test_garbled_ac_printout_fails(text):
    with pytest.raises(ModelError):
        modelbench.ac_reading(text, "case")


@pytest.mark.parametrize("current, pumping", [(complex(0, 1e-3), 0), (complex(0, 1e-3), 1),
                                              (complex(float("nan"), 1e-3), 0.9), (complex(0, -1e-3), 0.9)])
def test_ac_reading_without_a_coupling_capacitor_fails(current, pumping):
    with pytest.raises(ModelError):
        model.pumping_capacitances(current, pumping)


def test_no_current_from_the_chain_fails():
    with pytest.raises(ModelError):
        model.error_pct(1e-7, 0.0)
    with pytest.raises(ModelError):
        model.error_pct(float("nan"), 1e-7)


def test_negative_resistance_or_stage_count_fails():
    with pytest.raises(ModelError):
        Dickson(VTH, -1.0, C, CP)
    with pytest.raises(ModelError):
        Dickson(VTH, RS, C, CP, stages=0)
